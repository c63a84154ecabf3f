* stand-in dc fixture: code and range sources, reference, load and the measuring source

vdd vdd 0 {vdd}
vcode code 0 0
vbn vbn 0 0.9
vbp vbp 0 {vdd - 0.6}
vlfppin lfppin 0 0
bref nin 0 i = v(code) * (v(lfppin) > 0.6 ? 10n : 100n)
bbit bit 0 v = v(code) > 127.5 ? {vdd} : 0

xcore vdd iout nin vbn vbp core
xdec vdd 0 bit decoded decoder

vmeas iout load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u
