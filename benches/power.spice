* power: supply power at code 255 with the reference current
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/build/decoder/idac_decoder.spice"
.include "$ROOT/benches/fixture.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/power_codes.spice"

* steady supply and reference
vdd vdd 0 {vdd}
iref vdd rin 1u

.options method=gear reltol=1e-4 klu
.csparam supply_v = {vdd}

.control
save i(vdd)

* about 410 time points
tran 50n 20u 0 50n
meas tran supply_a avg i(vdd) from=15u to=20u
let total_uw = -1e6 * supply_a * supply_v
print total_uw
.endc
.end
