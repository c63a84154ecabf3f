* idac_top: core with decoder and code register

.subckt idac_top vdd vss iref iout clk rst_n lfp code0 code1 code2 code3 code4 code5 code6 code7
xlogic clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 lfp on0 on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12 on13 on14 on15 on16 on17 on18 lfp_on vdd vss idac_logic
xcore vdd vss iref iout lfp_on on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17
+ on18 idac_core

* lines from the register to the steering cells, about 50 um of metal each
xcon0 on0 vss cparasitic c=8f
xcon1 on1 vss cparasitic c=8f
xcon2 on2 vss cparasitic c=8f
xcon3 on3 vss cparasitic c=8f
xcon4 on4 vss cparasitic c=8f
xcon5 on5 vss cparasitic c=8f
xcon6 on6 vss cparasitic c=8f
xcon7 on7 vss cparasitic c=8f
xcon8 on8 vss cparasitic c=8f
xcon9 on9 vss cparasitic c=8f
xcon10 on10 vss cparasitic c=8f
xcon11 on11 vss cparasitic c=8f
xcon12 on12 vss cparasitic c=8f
xcon13 on13 vss cparasitic c=8f
xcon14 on14 vss cparasitic c=8f
xcon15 on15 vss cparasitic c=8f
xcon16 on16 vss cparasitic c=8f
xcon17 on17 vss cparasitic c=8f
xcon18 on18 vss cparasitic c=8f
xconl lfp_on vss cparasitic c=8f
.ends
