* lfp_power: supply power at code 255 in the local-field-potential range, clk idle
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/lfp_power_codes.spice"

* steady supply and reference
vdd vdd 0 {vdd}
iref vdd rin 1u

.options method=gear reltol=1e-4 klu
.csparam supply_v = {vdd}

.control
save i(vdd)

* full scale and the range written at 1 us, clk idle after it; about 800 time points
tran 100n 70u 0 100n
meas tran supply_a avg i(vdd) from=60u to=70u
let total_uw = -1e6 * supply_a * supply_v
print total_uw
.endc
.end
