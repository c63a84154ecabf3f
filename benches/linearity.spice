* linearity: decoder and core, one dc sweep of the code
.include "$ROOT/spice/idac_array.spice"
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/supply_dc.spice"
.include "$ROOT/benches/dc_code.spice"

* newton alone fails at most code steps, so it gives up early and gmin stepping takes over
.options klu noopiter itl2=10
.param code = 0

.control
save i(vmeas) v(vdd) v(xcore.xarray.xum_0.n1) v(xcore.cellm) v(xcore.xarray.xus15_0.n1) v(xcore.cell18)
dc vcode 0 255 1
wrdata transfer.txt i(vmeas)

* source-drain voltages of a diode unit and an array unit at full scale
let last = length(v(vdd)) - 1
let vsd1_mirror_v = v(vdd)[last] - v(xcore.xarray.xum_0.n1)[last]
let vsd2_mirror_v = v(xcore.xarray.xum_0.n1)[last] - v(xcore.cellm)[last]
let vsd1_array_v = v(vdd)[last] - v(xcore.xarray.xus15_0.n1)[last]
let vsd2_array_v = v(xcore.xarray.xus15_0.n1)[last] - v(xcore.cell18)[last]
print vsd1_mirror_v vsd2_mirror_v vsd1_array_v vsd2_array_v
.endc
.end
