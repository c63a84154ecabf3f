* typical models for the ageing bench's own test, in place of the header that signoff writes
.lib cornerMOSlv.lib mos_tt
.temp 37
.param vdd=1.2
