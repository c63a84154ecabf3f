* function: power-up, reference start and a code sequence through every bit and segment
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/function_codes.spice"

* supply ramp, reference 10 us after it
vdd vdd 0 pwl(0 0 5u {vdd})
iref vdd rin pwl(0 0 15u 0 16u 1u)

.options method=gear reltol=1e-4 klu

.control
save i(vmeas) v(vdd) v(xcore.xarray.n1_mirror) v(xcore.cellm) v(xcore.xarray.n1_array) v(xcore.cell18)

* codes from 30 us, 6 us each, the last window ends at 156 us; about 4,100 time points
tran 50n 156u 0 50n
wrdata function.txt i(vmeas)

* source-drain voltages of a diode unit and an array unit at the end of code 255
let vsd1_mirror = v(vdd) - v(xcore.xarray.n1_mirror)
let vsd2_mirror = v(xcore.xarray.n1_mirror) - v(xcore.cellm)
let vsd1_array = v(vdd) - v(xcore.xarray.n1_array)
let vsd2_array = v(xcore.xarray.n1_array) - v(xcore.cell18)
meas tran vsd1_mirror_v find vsd1_mirror at=156u
meas tran vsd2_mirror_v find vsd2_mirror at=156u
meas tran vsd1_array_v find vsd1_array at=156u
meas tran vsd2_array_v find vsd2_array at=156u
.endc
.end
