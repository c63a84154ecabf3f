DECODER_BUILD := build/decoder
DECODER_CELLS_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: decoder
decoder: $(DECODER_BUILD)/idac_decoder.spice $(DECODER_BUILD)/idac_decoder.v \
  $(DECODER_BUILD)/idac_logic.spice $(DECODER_BUILD)/idac_logic.v

$(DECODER_BUILD)/idac_decoder.v $(DECODER_BUILD)/idac_decoder.json &: rtl/idac_decoder.sv synth/decoder.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(DECODER_BUILD)
	TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/yosys.log -c synth/decoder.tcl

$(DECODER_BUILD)/idac_decoder.spice: $(DECODER_BUILD)/idac_decoder.json synth/write_spice.py
	python3 synth/write_spice.py $< $(DECODER_CELLS_SPICE) $@

# decoder and code register, for the transient benches and the flow
$(DECODER_BUILD)/idac_logic.v $(DECODER_BUILD)/idac_logic.json &: rtl/idac_decoder.sv rtl/idac_register.sv rtl/idac_logic.sv synth/logic.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(DECODER_BUILD)
	TMPDIR=/tmp yosys -q -l $(DECODER_BUILD)/yosys_logic.log -c synth/logic.tcl

$(DECODER_BUILD)/idac_logic.spice: $(DECODER_BUILD)/idac_logic.json synth/write_spice.py
	python3 synth/write_spice.py $< $(DECODER_CELLS_SPICE) $@
