CELLS_MK := $(lastword $(MAKEFILE_LIST))
CELLS_DIR ?= cells
CELLS_BUILD ?= build/cells
CELLS := idac_unit idac_switch idac_mirror idac_bias
XSCHEM ?= xschem
XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: cells
cells: $(CELLS:%=$(CELLS_BUILD)/%.spice)

# top_is_subckt writes the top level as a bare .subckt without .end, so the
# netlist can be included beside other cells. The port order is taken from the
# symbol beside the schematic. ~/.xschem and undo in memory are needed because
# parallel runs can otherwise exit without a netlist. PDK is pinned because the
# kit xschemrc reads it and fails part way on another kit name.
$(CELLS_BUILD)/%.spice: $(CELLS_DIR)/%.sch $(CELLS_DIR)/%.sym $(CELLS_MK)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(CELLS_BUILD) $(HOME)/.xschem
	rm -f $@
	PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(CELLS_BUILD)) -N $(notdir $@) $<
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }
