* reference model: the 1 uA source (iref) is the deck's, into a cascoded nmos mirror drawn out of the iref pin,
* the pin current read in vref
xr2 rin rin ra 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xr1 ra ra 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xr4 irefpin rin rb 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vref iref irefpin 0
xr3 rb ra 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
