* array: segment currents against sixteen bit units, biased through its own mirror units
.include "$ROOT/build/cells/idac_mirror.spice"
.include "$ROOT/build/cells/idac_bias.spice"

vdd vdd 0 {vdd}

* reference, 1 uA drawn out of the diode
iref vbp 0 1u

xarray vdd 0 vbp vcas cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14
+ cell15 cell16 cell17 cell18 cellm celll idac_array
* action-potential range, so the mirror's lfp replica is off and the lfp line is measured on its own meter
xmirror cellm celll vbp 0 vdd 0 idac_mirror
xbias vbp vcas vswh 0 vdd 0 idac_bias

* cell lines held near the switches' level, each through its own meter
vhold hold 0 0.4
vm0 cell0 hold 0
vm1 cell1 hold 0
vm2 cell2 hold 0
vm3 cell3 hold 0
vm4 cell4 hold 0
vm5 cell5 hold 0
vm6 cell6 hold 0
vm7 cell7 hold 0
vm8 cell8 hold 0
vm9 cell9 hold 0
vm10 cell10 hold 0
vm11 cell11 hold 0
vm12 cell12 hold 0
vm13 cell13 hold 0
vm14 cell14 hold 0
vm15 cell15 hold 0
vm16 cell16 hold 0
vm17 cell17 hold 0
vm18 cell18 hold 0
vml celll hold 0

.control
op

* mean unit of the binary bits, then each segment against sixteen of it
let unit = (i(vm0) + i(vm1) + i(vm2) + i(vm3)) / 15
let worst = 0
foreach k 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let error = abs(i(vm$k) / (16 * unit) - 1) * 100
  if error > worst
    let worst = error
  end
end

* the LFP line against ninety of the same unit
let lfp_line_error_pct = abs(i(vml) / (90 * unit) - 1) * 100

let unit_na = unit * 1e9
let segment_error_pct = worst
print unit_na segment_error_pct lfp_line_error_pct
.endc
.end
