* idac_core: unit array, input diode, cascode bias and 19 steering cells

.subckt idac_core vdd vss iref iout lfp on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18

* array, with the input diode's ten units on cellm and its ninety range units on celll
xarray vdd vss iref vcas cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14
+ cell15 cell16 cell17 cell18 cellm celll idac_array

* diode closure and bias
xmirror cellm celll iref lfp vdd vss idac_mirror
xbias iref vcas vswh lfp vdd vss idac_bias

* binary bits
xsw0 on0 cell0 iout vswh vdd vss idac_switch
xsw1 on1 cell1 iout vswh vdd vss idac_switch
xsw2 on2 cell2 iout vswh vdd vss idac_switch
xsw3 on3 cell3 iout vswh vdd vss idac_switch

* thermometer segments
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

* output line across the switches
xciout iout vss cparasitic c=30f
.ends
