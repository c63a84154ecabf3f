* linearity: decoder and core, one dc sweep of the code
.include "$ROOT/spice/idac_array.spice"
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/dc_code.spice"

.control
dc vcode 0 31 1
wrdata transfer.txt i(vmeas)
.endc
.end
