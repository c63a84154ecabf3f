* bench fixture without the logic: reference model and core, on lines and range line through 1 kohm
.include reference.spice

ron0 line0 on0 1k
ron1 line1 on1 1k
ron2 line2 on2 1k
ron3 line3 on3 1k
ron4 line4 on4 1k
ron5 line5 on5 1k
ron6 line6 on6 1k
ron7 line7 on7 1k
ron8 line8 on8 1k
ron9 line9 on9 1k
ron10 line10 on10 1k
ron11 line11 on11 1k
ron12 line12 on12 1k
ron13 line13 on13 1k
ron14 line14 on14 1k
ron15 line15 on15 1k
ron16 line16 on16 1k
ron17 line17 on17 1k
ron18 line18 on18 1k
rlfp lfppin lfp_on 1k

xcore vdd 0 iref iout lfp_on on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ idac_core
