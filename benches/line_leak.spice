* line_leak: action-potential full scale with and without the lfp line, the idle line's leakage into vbp
.include "$ROOT/spice/idac_core.spice"

* the core as it would be without the lfp line: the same cells, but a mirror with only the always-on replica
* and the dump replica, idac_mirror's first two devices. The array's celll is
* left with its 90 idle units alone, so no replica joins it to vbp
.subckt idac_mirror_ap cellm vbp vdd vss
xmsr vbp vss cellm cellm sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmsd vss vdd cellm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

.subckt idac_core_ap vdd vss iref iout lfp on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ on16 on17 on18
xarray vdd vss iref vcas cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14
+ cell15 cell16 cell17 cell18 cellm celll idac_array
xmirror cellm iref vdd vss idac_mirror_ap
xbias iref vcas vswh lfp vdd vss idac_bias
xsw0 on0 cell0 iout vswh vdd vss idac_switch
xsw1 on1 cell1 iout vswh vdd vss idac_switch
xsw2 on2 cell2 iout vswh vdd vss idac_switch
xsw3 on3 cell3 iout vswh vdd vss idac_switch
xsw4 on4 cell4 iout vswh vdd vss idac_switch
xsw5 on5 cell5 iout vswh vdd vss idac_switch
xsw6 on6 cell6 iout vswh vdd vss idac_switch
xsw7 on7 cell7 iout vswh vdd vss idac_switch
xsw8 on8 cell8 iout vswh vdd vss idac_switch
xsw9 on9 cell9 iout vswh vdd vss idac_switch
xsw10 on10 cell10 iout vswh vdd vss idac_switch
xsw11 on11 cell11 iout vswh vdd vss idac_switch
xsw12 on12 cell12 iout vswh vdd vss idac_switch
xsw13 on13 cell13 iout vswh vdd vss idac_switch
xsw14 on14 cell14 iout vswh vdd vss idac_switch
xsw15 on15 cell15 iout vswh vdd vss idac_switch
xsw16 on16 cell16 iout vswh vdd vss idac_switch
xsw17 on17 cell17 iout vswh vdd vss idac_switch
xsw18 on18 cell18 iout vswh vdd vss idac_switch
xciout iout vss cparasitic c=30f
.ends

vdd vdd 0 {vdd}

* both cores at code 255 in the action-potential range: every on line high, lfp low. Each has an ideal 1 uA
* drawn from its iref pin, so the bench reference's own error is the same in neither, and its output held
* at 0.4 V, the middle of the compliance range, read through a 0 V source
xline vdd 0 vbp1 out1 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd idac_core
xnoline vdd 0 vbp2 out2 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd idac_core_ap
iref1 vbp1 0 1u
iref2 vbp2 0 1u
vmeas1 out1 force 0
vmeas2 out2 force 0
vforce force 0 0.4

.options klu

.control
save i(vmeas1) i(vmeas2) v(vbp1) v(vbp2) v(xline.celll)
op
let ap_full_scale_ua = 1e6 * i(vmeas1)
let ap_full_scale_without_line_ua = 1e6 * i(vmeas2)
* the lfp line's share of full scale, in nA and in parts per million of full scale
let line_leak_na = 1e9 * (i(vmeas1) - i(vmeas2))
let line_leak_ppm = 1e6 * (i(vmeas1) / i(vmeas2) - 1)
let vbp_shift_uv = 1e6 * (v(vbp1) - v(vbp2))
let idle_line_v = v(xline.celll)
print ap_full_scale_ua ap_full_scale_without_line_ua line_leak_na line_leak_ppm vbp_shift_uv idle_line_v
.endc
.end
