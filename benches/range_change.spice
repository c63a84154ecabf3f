* range_change: power-up in reset, code 255 in the action-potential range, then a write of the
* local-field-potential range at the same code, then a write back to the action-potential range
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"

* supply ramp, reference 10 us after it. the reference starts from a 1 pA floor, as in the reference-step
* benches, because at exactly zero its diode node rin carries no current and gear integration can stop on it
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd rin pwl(0 1p 15u 1p 16u 1u)

* the corners of this unconnected trapezoid are breakpoints 100 ns apart, so the step stays at 100 ns or less through
* the supply ramp and the reference start. without them gear integration stopped on rin 1.24 us into the ramp in one
* mismatch sample at slow
vmark mark 0 pulse(0 1 0 100n 100n 100n 400n 50)

* writes at 30, 60 and 310 us with the port table's setup time and a 10 ns clk pulse, rst_n released
* the recovery time ahead of the first write. the code pins hold 255 from the first write on
vrstpin rstpin 0 pwl(0 0 29.99u 0 29.991u {vdd})
vclkpin clkpin 0 pwl(0 0 30u 0 30.001u {vdd} 30.01u {vdd} 30.011u 0 60u 0 60.001u {vdd} 60.01u {vdd} 60.011u 0
+ 310u 0 310.001u {vdd} 310.01u {vdd} 310.011u 0)
vlfppin lfppin 0 pwl(0 0 59.995u 0 59.996u {vdd} 309.995u {vdd} 309.996u 0)
vpin0 pin0 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin1 pin1 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin2 pin2 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin3 pin3 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin4 pin4 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin5 pin5 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin6 pin6 0 pwl(0 0 29.995u 0 29.996u {vdd})
vpin7 pin7 0 pwl(0 0 29.995u 0 29.996u {vdd})

.options method=gear reltol=1e-4 klu

.control
save i(vdd) i(vmeas)

* steps of 1 us at most after the first 20 us, about 1,900 time points
tran 100n 560u 0 1u

* final values over the last 10 us of each range
let supply = -i(vdd)
meas tran lfp_iout_a avg i(vmeas) from=300u to=310u
meas tran ap_iout_a avg i(vmeas) from=550u to=560u
meas tran lfp_supply_a avg supply from=300u to=310u
meas tran ap_supply_a avg supply from=550u to=560u

* the last exit from 0.5 LSB of the new range after each change's clk edge
let lfp_error = abs(i(vmeas) - lfp_iout_a)
let ap_error = abs(i(vmeas) - ap_iout_a)
meas tran to_lfp_exit_s when lfp_error=5n cross=last from=60u to=310u
meas tran to_ap_exit_s when ap_error=50n cross=last from=310u to=560u
let to_lfp_settle_us = 1e6 * (to_lfp_exit_s - 60u)
let to_ap_settle_us = 1e6 * (to_ap_exit_s - 310u)
let settle_us = (to_lfp_settle_us gt to_ap_settle_us) * to_lfp_settle_us + (to_lfp_settle_us le to_ap_settle_us) * to_ap_settle_us
let ap_full_scale_ua = 1e6 * ap_iout_a
let lfp_full_scale_ua = 1e6 * lfp_iout_a
let ap_supply_ua = 1e6 * ap_supply_a
let lfp_supply_ua = 1e6 * lfp_supply_a
print settle_us to_lfp_settle_us to_ap_settle_us ap_full_scale_ua lfp_full_scale_ua ap_supply_ua lfp_supply_ua

* supply current averaged over 1 us on the 100 ns grid of linearize, so the few picocoulombs that the register
* and the steering cells draw on a clk edge count as charge and not as a spike of some hundred uA for 1 ns
set tranplot = $curplot
linearize supply
let charge = integ(supply)
let samples = length(charge)
let step = time[1] - time[0]
let width = floor(1u / step + 0.5)
let averaged = (charge[width,samples-1] - charge[0,samples-1-width]) / (width * step)
let ends = time[width,samples-1]
let to_lfp_peak_a = vecmax(averaged * (ends gt 60u) * (ends le 310u))
let to_ap_peak_a = vecmax(averaged * (ends gt 310u))
let to_lfp_peak_ratio = to_lfp_peak_a / {$tranplot}.ap_supply_a
let to_ap_peak_ratio = to_ap_peak_a / {$tranplot}.ap_supply_a
let peak_ratio = (to_lfp_peak_ratio gt to_ap_peak_ratio) * to_lfp_peak_ratio + (to_lfp_peak_ratio le to_ap_peak_ratio) * to_ap_peak_ratio
print peak_ratio to_lfp_peak_ratio to_ap_peak_ratio
.endc
.end
