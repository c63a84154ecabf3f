* next stage: nmos diode and its wiring, the DAC current read in vmeas
vmeas iout load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xcload load 0 cparasitic c=1p
