* lfp_function: power-up in reset, full scale in the action-potential range, the change to the
* local-field-potential range with code 0, then one write of each code through every bit and segment
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/lfp_function_codes.spice"

* supply ramp, reference 10 us after it. the reference starts from a 1 pA floor, as in the reference-step
* benches, because at exactly zero its diode node rin carries no current and gear integration can stop on it
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd rin pwl(0 1p 15u 1p 16u 1u)

.options method=gear reltol=1e-4 klu

.control
save i(vmeas) v(vdd) v(xtop.xcore.xarray.n1_lfp) v(xtop.xcore.celll) v(xtop.xcore.xarray.n1_array) v(xtop.xcore.cell18)

* full scale at 30 us, the range change at 40 us, codes read from 100 us, 6 us each, the last window ends at
* 220 us; about 5,000 time points
tran 50n 220u 0 50n
wrdata function.txt i(vmeas)

* source-drain voltages of a diode unit on the lfp line and an array unit at the end of code 255
let vsd1_diode = v(vdd) - v(xtop.xcore.xarray.n1_lfp)
let vsd2_diode = v(xtop.xcore.xarray.n1_lfp) - v(xtop.xcore.celll)
let vsd1_array = v(vdd) - v(xtop.xcore.xarray.n1_array)
let vsd2_array = v(xtop.xcore.xarray.n1_array) - v(xtop.xcore.cell18)
meas tran vsd1_diode_v find vsd1_diode at=220u
meas tran vsd2_diode_v find vsd2_diode at=220u
meas tran vsd1_array_v find vsd1_array at=220u
meas tran vsd2_array_v find vsd2_array at=220u
.endc
.end
