* lfp_settling: the local-field-potential range written at 1 us, full-scale code step up at 61 us and down at 81 us
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/lfp_settling_codes.spice"

* steady supply and reference from the operating point
vdd vdd 0 {vdd}
iref vdd rin 1u

.options method=gear reltol=1e-4 klu

.control
save i(vmeas)

* steps of 40 ns at most, finer on the edges, about 2,600 time points
tran 40n 101u 0 40n
wrdata settling.txt i(vmeas)
.endc
.end
