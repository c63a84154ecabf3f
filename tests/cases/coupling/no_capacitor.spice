* a netlist with devices and no capacitor
.subckt idac_array vdd vss vbp vcas cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cellm celll
X1 net_1 vbp vdd vdd sg13_lv_pmos w=0.84u l=7u
.ends
