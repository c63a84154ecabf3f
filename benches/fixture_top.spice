* bench fixture of the whole circuit: reference model, core with decoder and register, code, clk and rst_n pins
.include reference.spice
.include pins.spice

xtop vdd 0 iref iout clk rst_n lfp code0 code1 code2 code3 code4 code5 code6 code7 idac_top

* clk and rst_n through 1 kohm
rclk clkpin clk 1k
rrst rstpin rst_n 1k
