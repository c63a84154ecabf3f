* headroom: the bias's operating points in both ranges at code 255, output at 0.6 V
* two cores side by side, one in the action-potential range and one in the local-field-potential range,
* each with an ideal 1 uA drawn from its iref pin and its output held at 0.6 V, the top of the compliance
* range, where the switch and cascode have least room. Prints, for each range (ap_, lfp_):
*   vcas and vswh, and vdd minus vswh (the driver supply at most vdd)
*   vsd1 and vsd2 of a diode unit (on n1_mirror or n1_lfp) and of a segment-15 unit (on n1_array, cell18)
*   vswh minus cell18, the margin of the off dump switch of segment 15, whose source is cell18
*   the core's supply current less iref and iout: the bias's current, with the leakage of every off device
*   vdd minus the start path's sense node, which holds its pull-down of vcas off
.include "$ROOT/spice/idac_core.spice"

vdd vdd 0 {vdd}
* each core on its own 0 V source, so its supply current can be read
vsup1 vdd vdd1 0
vsup2 vdd vdd2 0

* on0 to on18 high, lfp low for the first core and high for the second
xap vdd1 0 vbp1 out1 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd idac_core
xlfp vdd2 0 vbp2 out2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd idac_core
iref1 vbp1 0 1u
iref2 vbp2 0 1u
vmeas1 out1 force 0
vmeas2 out2 force 0
vforce force 0 0.6

.options klu

.control
save all
op
let ap_full_scale_ua = 1e6 * i(vmeas1)
let lfp_full_scale_ua = 1e6 * i(vmeas2)
let ap_bias_ua = 1e6 * (i(vsup1) - 1e-6 - i(vmeas1))
let lfp_bias_ua = 1e6 * (i(vsup2) - 1e-6 - i(vmeas2))
let ap_sense_below_vdd_v = v(vdd) - v(xap.xbias.sense)
let ap_vcas_v = v(xap.vcas)
let ap_vswh_v = v(xap.vswh)
let ap_vswh_below_vdd_v = v(vdd) - v(xap.vswh)
let ap_vsd1_diode_v = v(vdd) - v(xap.xarray.n1_mirror)
let ap_vsd2_diode_v = v(xap.xarray.n1_mirror) - v(xap.cellm)
let ap_vsd1_array_v = v(vdd) - v(xap.xarray.n1_array)
let ap_vsd2_array_v = v(xap.xarray.n1_array) - v(xap.cell18)
let ap_vswh_above_cell_v = v(xap.vswh) - v(xap.cell18)
let lfp_sense_below_vdd_v = v(vdd) - v(xlfp.xbias.sense)
let lfp_vcas_v = v(xlfp.vcas)
let lfp_vswh_v = v(xlfp.vswh)
let lfp_vswh_below_vdd_v = v(vdd) - v(xlfp.vswh)
let lfp_vsd1_diode_v = v(vdd) - v(xlfp.xarray.n1_lfp)
let lfp_vsd2_diode_v = v(xlfp.xarray.n1_lfp) - v(xlfp.celll)
let lfp_vsd1_array_v = v(vdd) - v(xlfp.xarray.n1_array)
let lfp_vsd2_array_v = v(xlfp.xarray.n1_array) - v(xlfp.cell18)
let lfp_vswh_above_cell_v = v(xlfp.vswh) - v(xlfp.cell18)
print ap_full_scale_ua ap_bias_ua ap_sense_below_vdd_v ap_vcas_v ap_vswh_v ap_vswh_below_vdd_v ap_vswh_above_cell_v
print ap_vsd1_diode_v ap_vsd2_diode_v ap_vsd1_array_v ap_vsd2_array_v
print lfp_full_scale_ua lfp_bias_ua lfp_sense_below_vdd_v lfp_vcas_v lfp_vswh_v lfp_vswh_below_vdd_v lfp_vswh_above_cell_v
print lfp_vsd1_diode_v lfp_vsd2_diode_v lfp_vsd1_array_v lfp_vsd2_array_v
.endc
.end
