* stand-in for the IP in the ageing bench's own test

.subckt core vdd iout nin vbn vbp
xm1 nd nd vdd vdd sg13_lv_pmos w=4u l=1u
xm2 iout nd vdd vdd sg13_lv_pmos w=4u l=1u
xm3 iout vbp vdd vdd sg13_lv_pmos w=1u l=1u
xm4 nd vbn nin 0 sg13_lv_nmos w=2u l=1u
xm5 nd 0 0 0 sg13_lv_nmos w=1u l=1u
.ends

.subckt decoder vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
