* lfp linearity: the staircase deck's shape in the LFP range, read by the model bench's tests and never run
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/lfp_linearity_codes.spice"

vlfppin lfppin 0 {vdd}

.options method=gear trtol=40 klu

.control
save i(vmeas) v(vdd)
tran 10n 10204u 0 20u
wrdata transfer.txt i(vmeas)
.endc
.end
