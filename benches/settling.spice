* settling: full-scale code step up at 20 us and down at 30 us
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/settling_codes.spice"

* steady supply and reference from the operating point
vdd vdd 0 {vdd}
iref vdd rin 1u

.options method=gear reltol=1e-4 klu

.control
save i(vmeas)

* steps of 20 ns at most, finer on the edges, about 2,200 time points
tran 20n 40u 0 20n
wrdata settling.txt i(vmeas)
.endc
.end
