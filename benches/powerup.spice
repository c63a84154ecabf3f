* powerup: 1 ms supply ramp, reference 0.2 ms after it, code 255 held
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"

* action-potential range
vlfppin lfppin 0 0

* supply ramp, reference from 1.2 ms. the reference starts from a 1 pA floor, as in the reference-step
* benches, because at exactly zero its diode node rin carries no current and gear integration can stop on it
vdd vdd 0 pwl(0 0 1m {vdd})
iref vdd rin pwl(0 1p 1.2m 1p 1.201m 1u)

* code 255, the pins ramp with the supply like any logic of the same domain
vpin0 pin0 0 pwl(0 0 1m {vdd})
vpin1 pin1 0 pwl(0 0 1m {vdd})
vpin2 pin2 0 pwl(0 0 1m {vdd})
vpin3 pin3 0 pwl(0 0 1m {vdd})
vpin4 pin4 0 pwl(0 0 1m {vdd})
vpin5 pin5 0 pwl(0 0 1m {vdd})
vpin6 pin6 0 pwl(0 0 1m {vdd})
vpin7 pin7 0 pwl(0 0 1m {vdd})

* the edges of this unconnected pulse are breakpoints, so the step is held near 100 ns for
* 100 us after the reference starts. A 200 ns cap over the whole run costs twice the time
vmark mark 0 pulse(0 1 1.2m 1n 1n 99n 200n 500)

.options method=gear reltol=1e-4 klu

.control
save i(vmeas)

* steps of 2 us at most elsewhere, about 13,000 time points in all
tran 2u 1.3m 0 2u

* final value over the last 5 us, then the last exit from a 0.5 LSB band
meas tran final_a avg i(vmeas) from=1.295m to=1.3m
let error = abs(i(vmeas) - final_a)
meas tran settled_s when error=50n cross=last
meas tran peak_a max i(vmeas) from=1.2m to=1.3m
let powerup_full_scale_ua = 1e6 * final_a
let powerup_settle_us = 1e6 * (settled_s - 1.2m)
let powerup_peak_ua = 1e6 * peak_a
print powerup_full_scale_ua powerup_settle_us powerup_peak_ua
.endc
.end
