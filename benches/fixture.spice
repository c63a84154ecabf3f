* bench fixture without the register: reference model, decoder and core, code pins
.include reference.spice
.include pins.spice

xdec code0 code1 code2 code3 code4 code5 code6 code7 lfp on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12
+ on13 on14 on15 on16 on17 on18 lfp_on vdd 0 idac_decoder
xcore vdd 0 iref iout lfp_on on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ idac_core
