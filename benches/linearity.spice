* linearity: core with its on lines driven as the decoder would, every code in turn as a slow staircase
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/benches/fixture_lines.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/linearity_codes.spice"

* action-potential range
vlfppin lfppin 0 0

* a dc sweep of the code needs gmin stepping from scratch at nearly every step, since the linearised switch
* pair leaves a cell node no way out. in transient the node capacitances carry each step, and each code is
* read at its window's end, so the truncation error may be loose there
.options method=gear trtol=40 klu bypass=1

.control
save i(vmeas) i(vref) v(vdd) v(xcore.xarray.n1_mirror) v(xcore.cellm) v(xcore.xarray.n1_array) v(xcore.cell18)

* 256 windows to 5102 us, steps of 10 us at most, about 5,200 time points
tran 10n 5102u 0 10u
wrdata transfer.txt i(vmeas)

* gain of the dac alone, iout over the pin current at full scale, ideally 25.5
let last = length(v(vdd)) - 1
let full_scale_over_iref = i(vmeas)[last] / i(vref)[last]
let gain_error_pct = 100 * (full_scale_over_iref / 25.5 - 1)
print full_scale_over_iref gain_error_pct

* source-drain voltages of a diode unit and an array unit at full scale
let vsd1_mirror_v = v(vdd)[last] - v(xcore.xarray.n1_mirror)[last]
let vsd2_mirror_v = v(xcore.xarray.n1_mirror)[last] - v(xcore.cellm)[last]
let vsd1_array_v = v(vdd)[last] - v(xcore.xarray.n1_array)[last]
let vsd2_array_v = v(xcore.xarray.n1_array)[last] - v(xcore.cell18)[last]
print vsd1_mirror_v vsd2_mirror_v vsd1_array_v vsd2_array_v
.endc
.end
