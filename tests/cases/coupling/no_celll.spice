* a made-up extraction of the array's ports, capacitors and one device only
.subckt idac_array vdd vss vbp vcas cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18 cellm
X1 net_1 vbp vdd vdd sg13_lv_pmos w=0.84u l=7u
Cc0 cell0 cell1 0.1f
Cc1 cell1 cell2 0.1f
Cc2 cell2 cell3 0.1f
Cc3 cell3 cell4 0.1f
Cc4 cell4 cell5 0.1f
Cc5 cell5 cell6 0.1f
Cc6 cell6 cell7 0.1f
Cc7 cell7 cell8 0.1f
Cc8 cell8 cell9 0.1f
Cc9 cell9 cell10 0.1f
Cc10 cell10 cell11 0.1f
Cc11 cell11 cell12 0.1f
Cc12 cell12 cell13 0.1f
Cc13 cell13 cell14 0.1f
Cc14 cell14 cell15 0.1f
Cc15 cell15 cell16 0.1f
Cc16 cell16 cell17 0.1f
Cc17 cell17 cell18 0.1f
C1 cell3 vdd 2f
C2 vdd cell7 3.0e-15
C3 cell0 vss 1f
C4 vbp vss 1.0f
C5 cellm cell2 0.0005p
C7 vbp vcas 9f
C8 net_1 cell5 0.7fF
C9 vbp vdd 100f
C10 cell1 vcas 0.25f
C11 vbp cell4 c=0.2f
C12 cellm
+ vdd 50f
.ends
