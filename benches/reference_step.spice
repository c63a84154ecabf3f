* reference_step: the reference starts in 1 us on a supply that is already up, code 255, action-potential range
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"

* steady supply, lfp pin low
vdd vdd 0 {vdd}
vlfppin lfppin 0 0

* code 255
vpin0 pin0 0 {vdd}
vpin1 pin1 0 {vdd}
vpin2 pin2 0 {vdd}
vpin3 pin3 0 {vdd}
vpin4 pin4 0 {vdd}
vpin5 pin5 0 {vdd}
vpin6 pin6 0 {vdd}
vpin7 pin7 0 {vdd}

* ngspice finds no operating point with the reference near zero, so it is taken with the reference on. the reference
* falls to 10 pA by 2 us, the circuit empties until 100 us, and the reference ramps to 1 uA by 101 us. at exactly
* zero the reference's diode node rin carries no current at all and gear integration stopped on it at fast
* (timestep too small), and at 1 pA it still stopped at ff, 1.08 V and 70 C; 10 pA is 1e-5 of iref, far below the
* leakage of the empty core
iref vdd rin pwl(0 1u 1u 1u 2u 10p 100u 10p 101u 1u)

* the edges of this unconnected pulse are breakpoints, so the step is held near 100 ns for 30 us from the ramp on
vmark mark 0 pulse(0 1 100u 1n 1n 99n 200n 150)

.options method=gear reltol=1e-4 klu
.csparam supply_v = {vdd}

.control
save i(vdd) i(vmeas)

* steps of 1 us at most outside the fine window, about 4,300 time points in all
tran 1u 200u 0 1u

* final values over the last 5 us, the peak from the start of the ramp
let supply = -i(vdd)
meas tran final_a avg supply from=195u to=200u
meas tran peak_a max supply from=100u to=200u
meas tran empty_a avg supply from=90u to=100u
meas tran iout_a avg i(vmeas) from=195u to=200u
let peak_ratio = peak_a / final_a
let peak_ua = 1e6 * peak_a
let final_ua = 1e6 * final_a
let empty_ua = 1e6 * empty_a
let iout_ua = 1e6 * iout_a
print peak_ratio peak_ua final_ua empty_ua iout_ua
.endc
.end
