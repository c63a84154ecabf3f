* function: power-up in reset, reference start and one write of each code through every bit and segment
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/function_codes.spice"

* supply ramp, reference 10 us after it. the reference starts from a 1 pA floor, as in the reference-step
* benches, because at exactly zero its diode node rin carries no current and gear integration can stop on it
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd rin pwl(0 1p 15u 1p 16u 1u)

.options method=gear reltol=1e-4 klu

.control
save i(vmeas) v(vdd) v(xtop.xcore.xarray.n1_mirror) v(xtop.xcore.cellm) v(xtop.xcore.xarray.n1_array) v(xtop.xcore.cell18)

* reset read from 20 us, writes from 30 us, 6 us each, the last window ends at 150 us; about 4,100 time points
tran 50n 150u 0 50n
wrdata function.txt i(vmeas)

* source-drain voltages of a diode unit and an array unit at the end of code 255
let vsd1_mirror = v(vdd) - v(xtop.xcore.xarray.n1_mirror)
let vsd2_mirror = v(xtop.xcore.xarray.n1_mirror) - v(xtop.xcore.cellm)
let vsd1_array = v(vdd) - v(xtop.xcore.xarray.n1_array)
let vsd2_array = v(xtop.xcore.xarray.n1_array) - v(xtop.xcore.cell18)
meas tran vsd1_mirror_v find vsd1_mirror at=150u
meas tran vsd2_mirror_v find vsd2_mirror at=150u
meas tran vsd1_array_v find vsd1_array at=150u
meas tran vsd2_array_v find vsd2_array at=150u
.endc
.end
