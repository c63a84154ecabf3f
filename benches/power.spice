* power: supply power at code 255 with clk idle, and the energy of one write
.include "$ROOT/spice/idac_core.spice"
.include "$ROOT/spice/idac_top.spice"
.include "$ROOT/build/decoder/idac_logic.spice"
.include "$ROOT/benches/fixture_top.spice"
.include "$ROOT/benches/load.spice"
.include "$ROOT/benches/power_codes.spice"

* steady supply and reference
vdd vdd 0 {vdd}
iref vdd rin 1u

.options method=gear reltol=1e-4 klu
.csparam supply_v = {vdd}

.control
save i(vdd)

* about 700 time points
tran 50n 35u 0 50n

* full scale, clk idle since its write at 1 us
meas tran supply_a avg i(vdd) from=15u to=20u
let total_uw = -1e6 * supply_a * supply_v
print total_uw

* writes at 20, 25 and 30 us: the charge above the supply current before the code pins move and after the write
* has settled, taken from 0.5 us ahead of the edge to 4 us after it. the after window ends short of the next
* write's pins, since the decoder's toggling draws its own charge 5 ns ahead of the edge
meas tran hold_before avg i(vdd) from=19u to=19.5u
meas tran hold_charge integ i(vdd) from=19.5u to=24u
meas tran hold_after avg i(vdd) from=24u to=24.9u
meas tran clear_before avg i(vdd) from=24u to=24.5u
meas tran clear_charge integ i(vdd) from=24.5u to=29u
meas tran clear_after avg i(vdd) from=29u to=29.9u
meas tran set_before avg i(vdd) from=29u to=29.5u
meas tran set_charge integ i(vdd) from=29.5u to=34u
meas tran set_after avg i(vdd) from=34u to=34.9u
let write_hold_pj = -1e12 * supply_v * (hold_charge - 0.5u * hold_before - 4u * hold_after)
let write_clear_pj = -1e12 * supply_v * (clear_charge - 0.5u * clear_before - 4u * clear_after)
let write_set_pj = -1e12 * supply_v * (set_charge - 0.5u * set_before - 4u * set_after)
print write_hold_pj write_clear_pj write_set_pj
.endc
.end
