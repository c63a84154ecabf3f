* lfp_linearity: core in the local-field-potential range, every code in turn as a slow staircase on its on lines
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/benches/fixture_lines.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/linearity_codes.spice"

* local-field-potential range
vlfppin lfppin 0 {vdd}

* the same staircase as the linearity bench, read at each window's end
.options method=gear trtol=40 klu bypass=1

.control
save i(vmeas) i(vref) v(vdd) v(xcore.xarray.n1_lfp) v(xcore.celll) v(xcore.xarray.n1_array) v(xcore.cell18)

* 256 windows to 5102 us, steps of 10 us at most, about 5,200 time points
tran 10n 5102u 0 10u
wrdata transfer.txt i(vmeas)

* gain of the dac alone, iout over the pin current at full scale, ideally 2.55
let last = length(v(vdd)) - 1
let full_scale_over_iref = i(vmeas)[last] / i(vref)[last]
let gain_error_pct = 100 * (full_scale_over_iref / 2.55 - 1)
print full_scale_over_iref gain_error_pct

* source-drain voltages of a diode unit on the lfp line and an array unit at full scale
let vsd1_diode_v = v(vdd)[last] - v(xcore.xarray.n1_lfp)[last]
let vsd2_diode_v = v(xcore.xarray.n1_lfp)[last] - v(xcore.celll)[last]
let vsd1_array_v = v(vdd)[last] - v(xcore.xarray.n1_array)[last]
let vsd2_array_v = v(xcore.xarray.n1_array)[last] - v(xcore.cell18)[last]
print vsd1_diode_v vsd2_diode_v vsd1_array_v vsd2_array_v
.endc
.end
