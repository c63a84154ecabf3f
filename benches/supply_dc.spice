* steady supply and reference
vdd vdd 0 {vdd}
iref vdd rin 1u
