* start_dump: the reference starts in 1 us on a supply that is already up, in reset at code 0
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"

* steady supply, rst_n held low, clk idle, code 0 in the action-potential range
vdd vdd 0 {vdd}
vrstpin rstpin 0 0
vclkpin clkpin 0 0
vlfppin lfppin 0 0
vpin0 pin0 0 0
vpin1 pin1 0 0
vpin2 pin2 0 0
vpin3 pin3 0 0
vpin4 pin4 0 0
vpin5 pin5 0 0
vpin6 pin6 0 0
vpin7 pin7 0 0

* ngspice finds no operating point with the reference near zero, so it is taken with the reference on, as in the
* reference-step benches. the reference falls to 1 pA by 2 us and ramps to 1 uA from 1 ms. the core empties for
* 1 ms and not 100 us, because its copies still carry enough current after 100 us to hold vswh and the cell
* nodes well above their empty levels
iref vdd rin pwl(0 1u 1u 1u 2u 1p 1m 1p 1.001m 1u)

* the corners of this unconnected trapezoid are breakpoints 100 ns apart, so the step stays at 100 ns or less
* for 30 us from the ramp on
vmark mark 0 pulse(0 1 1m 100n 100n 100n 400n 75)

.options method=gear reltol=1e-4 klu

.control
save i(vmeas)
tran 1u 1.03m 0 10u

let dump = abs(i(vmeas))
meas tran peak_a max dump from=1m to=1.03m
let peak_lsb = peak_a / 100n
print peak_lsb
.endc
.end
