* bench fixture: reference model, decoder and core, code pins

* reference model, the 1 uA source (iref) is the deck's, into a cascoded nmos mirror drawn out of the iref pin,
* the pin current read in vref
xr2 rin rin ra 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xr1 ra ra 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xr4 irefpin rin rb 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vref iref irefpin 0
xr3 rb ra 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* the circuit
xdec code0 code1 code2 code3 code4 code5 code6 code7 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 vdd 0 idac_decoder
xcore vdd 0 iref iout on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 idac_core

* code pins through 1 kohm
rc0 pin0 code0 1k
rc1 pin1 code1 1k
rc2 pin2 code2 1k
rc3 pin3 code3 1k
rc4 pin4 code4 1k
rc5 pin5 code5 1k
rc6 pin6 code6 1k
rc7 pin7 code7 1k
