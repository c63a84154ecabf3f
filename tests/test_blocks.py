import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 100e-9
CONDUCTANCE = -5e-12
ZERO = 1e-11
AP = blocks.RANGES["ap"]
LFP = blocks.RANGES["lfp"]


def line_currents(unit=UNIT):
    # every line a little off its weight, each by a different amount
    return [blocks.units(line) * unit * (1 + 0.001 * (line + 1) * (-1) ** line) for line in range(blocks.LINES)]


def on_lines(code):
    return [bit for bit in range(4) if code >> bit & 1] + [4 + segment for segment in range(code >> 4)]


def reading(currents, code, vout, conductance=CONDUCTANCE, zero=ZERO):
    lines = on_lines(code)
    units = sum(blocks.units(line) for line in lines)
    return zero + sum(currents[line] for line in lines) + units * conductance * (vout - blocks.VREF)


def block_readings(currents, conductance=CONDUCTANCE, zero=ZERO):
    return {(code, blocks.millivolts(vout)): reading(currents, code, vout, conductance, zero)
            for code, vout in blocks.block_runs()}


def leak(line):
    return 1e-18 * (line + 1)


def switch_readings(currents):
    """Each operating point's switch currents: a line's current and its leak when on, its leak alone when off."""
    return {(code, line): leak(line) + (currents[line] if line in on_lines(code) else 0.0)
            for code in blocks.operating_points() for line in range(blocks.LINES)}


def test_block_runs_cover_every_line_and_the_checks():
    runs = blocks.block_runs()
    assert len(runs) == len(set(runs))
    assert blocks.operating_points() == [0, 15, 127, 128, 239, 240]
    for line in range(blocks.LINES):
        assert line in on_lines(blocks.on_code(line))
    assert {blocks.on_code(line) for line in range(4)} == {15}
    assert {blocks.on_code(line) for line in range(4, 19)} == {240}
    with pytest.raises(MeasureError, match="no line 19"):
        blocks.on_code(19)
    for code in (0, 255):
        for vout in (blocks.VOUT_LOW, blocks.VREF, blocks.VOUT_HIGH):
            assert (code, vout) in runs
    for code in (127, 128, 239):
        assert (code, blocks.VREF) in runs


def test_known_parameters():
    currents = line_currents()
    found = blocks.parameters(block_readings(currents), switch_readings(currents))
    assert found["vref"] == blocks.VREF
    assert found["zero_current"] == pytest.approx(ZERO, rel=1e-9)
    assert found["unit_conductance"] == pytest.approx(CONDUCTANCE, rel=1e-6)
    for line in range(blocks.LINES):
        assert found[f"line{line}"] == pytest.approx(currents[line], rel=1e-9)
    assert blocks.at_vref(found, 255) == pytest.approx(reading(currents, 255, blocks.VREF), rel=1e-12)
    assert blocks.block_checks(found, block_readings(currents), UNIT) == pytest.approx((0, 0), abs=1e-9)
    assert blocks.switch_error(block_readings(currents), switch_readings(currents), UNIT) == pytest.approx(
        ZERO / UNIT, rel=1e-3)


def test_a_segment_is_sixteen_units():
    currents = [blocks.units(line) * UNIT for line in range(blocks.LINES)]
    found = blocks.parameters(block_readings(currents), switch_readings(currents))
    assert found["line4"] == pytest.approx(16 * found["line0"], rel=1e-9)
    assert found["line18"] == pytest.approx(16 * UNIT, rel=1e-9)
    assert found["line3"] == pytest.approx(8 * UNIT, rel=1e-9)


def test_current_falling_with_the_output_gives_a_negative_conductance():
    switches = switch_readings(line_currents())
    found = blocks.parameters(block_readings(line_currents()), switches)
    assert found["unit_conductance"] < 0
    rising = blocks.parameters(block_readings(line_currents(), conductance=-CONDUCTANCE), switches)
    assert rising["unit_conductance"] == pytest.approx(-CONDUCTANCE, rel=1e-6)
    with pytest.raises(MeasureError, match="must rise"):
        blocks.parameters(block_readings(line_currents()), switches, low=blocks.VOUT_HIGH, high=blocks.VOUT_LOW)


def test_missing_block_or_switch_reading_fails():
    readings, switches = block_readings(line_currents()), switch_readings(line_currents())
    del readings[(255, 200)]
    with pytest.raises(MeasureError, match="code 255 at 0.2 V"):
        blocks.parameters(readings, switches)
    readings, switches = block_readings(line_currents()), switch_readings(line_currents())
    del switches[(240, 9)]
    with pytest.raises(MeasureError, match="line 9 at code 240"):
        blocks.parameters(readings, switches)


@pytest.mark.parametrize("code, error", [(240, 0.06), (0, -0.06), (128, 0.06)])
def test_switches_that_miss_their_output_fail(code, error):
    readings, switches = block_readings(line_currents()), switch_readings(line_currents())
    switches[(code, 7)] += error * UNIT
    with pytest.raises(MeasureError, match=f"switch currents of code {code} miss its output current by "
                                           f"{ZERO / UNIT - error:.4g} LSB"):
        blocks.switch_error(readings, switches, UNIT)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_the_worst_switch_sum_is_taken_either_way(first, second):
    readings, switches = block_readings(line_currents(), zero=0.0), switch_readings(line_currents())
    switches = {key: value - leak(key[1]) for key, value in switches.items()}
    switches[(15, 2)] += first * UNIT
    switches[(239, 5)] += second * UNIT
    assert blocks.switch_error(readings, switches, UNIT) == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("code, error", [(255, 0.06), (255, -0.06)])
def test_a_sum_off_its_lines_fails(code, error):
    readings = block_readings(line_currents())
    found = blocks.parameters(readings, switch_readings(line_currents()))
    readings[(code, 400)] -= error * UNIT
    with pytest.raises(MeasureError, match=f"code 255 differs from the sum of its lines by {error:.4g} LSB"):
        blocks.block_checks(found, readings, UNIT)
    readings[(code, 400)] += error * UNIT * 0.5
    assert blocks.block_checks(found, readings, UNIT)[0] == pytest.approx(abs(error) / 2, rel=1e-6)


@pytest.mark.parametrize("code", [127, 128, 239])
def test_a_mixed_code_off_the_model_fails(code):
    readings = block_readings(line_currents())
    found = blocks.parameters(readings, switch_readings(line_currents()))
    readings[(code, 400)] += 0.06 * UNIT
    with pytest.raises(MeasureError, match=f"code {code} misses the model by -0.06 LSB"):
        blocks.block_checks(found, readings, UNIT)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_the_worst_mixed_code_is_taken_either_way(first, second):
    readings = block_readings(line_currents())
    found = blocks.parameters(readings, switch_readings(line_currents()))
    readings[(127, 400)] += first * UNIT
    readings[(239, 400)] += second * UNIT
    assert blocks.block_checks(found, readings, UNIT)[1] == pytest.approx(0.03, rel=1e-6)


def test_checks_read_lsb_of_the_range():
    readings = block_readings(line_currents(UNIT / 10), zero=ZERO / 10)
    found = blocks.parameters(readings, switch_readings(line_currents(UNIT / 10)))
    readings[(128, 400)] += 0.004 * UNIT
    # 0.004 of the action-potential LSB is 0.04 of the LFP one, within the limit; twice that is not
    assert blocks.block_checks(found, readings, UNIT / 10)[1] == pytest.approx(0.04, rel=1e-6)
    readings[(128, 400)] += 0.004 * UNIT
    with pytest.raises(MeasureError, match="code 128 misses the model by -0.08 LSB"):
        blocks.block_checks(found, readings, UNIT / 10)


def test_printed_readings():
    text = "".join(f"{blocks.block_name(code, vout)} = {value!r}\n"
                   for (code, vout), value in zip(blocks.block_runs(), range(1, 100)))
    found = blocks.read_blocks("Note: a line ngspice prints\n" + text)
    assert found[(0, 400)] == 1
    assert found[(255, 600)] == len(blocks.block_runs())
    text = "".join(f"{blocks.switch_name(240, line)} = {line + 0.5!r}\n" for line in range(19))
    switches = blocks.read_switches(text + "block_1_400mv = 3\n")
    assert switches[(240, 0)] == 0.5 and switches[(240, 18)] == 18.5 and len(switches) == 19
    with pytest.raises(MeasureError, match="twice"):
        blocks.read_switches(text + "switch_240_4 = 1e-6\n")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.read_switches("switch_15_2 = 2.1e-07x\n")


@pytest.mark.parametrize("case, message", [("printed_twice.txt", "twice"), ("not_a_number.txt", "not a number"),
                                           ("nan.txt", "not a finite")])
def test_bad_printed_readings_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        blocks.read_blocks((CASES / case).read_text())


def sweep_text(rows):
    return "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)


def test_sweep_readings_at_the_three_voltages(tmp_path):
    path = tmp_path / "full_scale_sweep.txt"
    path.write_text(sweep_text([[0.2, 3e-6], [0.4, 2e-6], [0.6, 1e-6]]))
    rows = blocks.read_sweep(path, 1)
    assert blocks.sweep_readings(rows, 255, "sweep") == {(255, 200): 3e-6, (255, 400): 2e-6, (255, 600): 1e-6}


@pytest.mark.parametrize("rows, message", [([[0.2, 3e-6], [0.6, 1e-6]], "0 rows at 0.4 V"),
                                           ([[0.2, 3e-6], [0.4, 2e-6], [0.4, 2e-6], [0.6, 1e-6]], "2 rows at 0.4 V")])
def test_a_sweep_without_its_voltage_fails(tmp_path, rows, message):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(rows))
    with pytest.raises(MeasureError, match=message):
        blocks.sweep_readings(blocks.read_sweep(path, 1), 255, "sweep")


def test_a_sweep_whose_columns_differ_fails(tmp_path):
    path = tmp_path / "load_sweep.txt"
    path.write_text(sweep_text([[0.0, 1e-11, 0.0, 0.0, 0.0, 0.0], [0.1, 1e-11, 0.2, -1e-9, 0.1, 0.1]]))
    with pytest.raises(MeasureError, match="sweep columns differ"):
        blocks.read_sweep(path, 3)


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "load_sweep.txt"
    path.write_text("0.0 1e-11 0.0 0.0\n0.1 1e-11 0.1 -1e-9 0.1 0.1\n")
    with pytest.raises(MeasureError, match="columns"):
        blocks.read_sweep(path, 3)
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_sweep(tmp_path / "absent.txt", 3)


# a square-law load, 1 mA/V^2 above 0.3 V, and a DAC current of 10 pA at code 0
LOAD_K = 1e-3
LOAD_VT = 0.3


def load_rows(step=0.01, top=0.9, dac=1e-11, noise=0.0):
    rows = []
    for index in range(round(top / step) + 1):
        vout = index * step
        current = LOAD_K * max(vout - LOAD_VT, 0) ** 2 + (noise * (-1) ** index if vout < LOAD_VT else 0)
        # the forcing source's branch current is the DAC's less the load's
        rows.append([vout, dac, dac - current, vout])
    return rows


@pytest.mark.parametrize("current", [1e-7, 2.5e-6, 25.5e-6])
def test_load_curve_gives_the_load_voltage(current):
    curve = blocks.LoadCurve(load_rows())
    expected = LOAD_VT + (current / LOAD_K) ** 0.5
    assert curve.voltage(current) == pytest.approx(expected, abs=2e-3)


def test_load_curve_with_the_forcing_current_taken_the_wrong_way_fails():
    rows = [[vout, dac, 2 * dac - forcing, load] for vout, dac, forcing, load in load_rows()]
    with pytest.raises(MeasureError, match="rises over"):
        blocks.LoadCurve(rows)


def test_load_curve_skips_the_noise_below_the_threshold():
    curve = blocks.LoadCurve(load_rows(noise=1e-15))
    assert curve.points[0][0] >= LOAD_VT - 0.01
    assert curve.voltage(1e-6) == pytest.approx(LOAD_VT + (1e-6 / LOAD_K) ** 0.5, abs=2e-3)


def test_load_curve_outside_the_sweep_fails():
    curve = blocks.LoadCurve(load_rows(top=0.4))
    with pytest.raises(MeasureError, match="outside the swept"):
        curve.voltage(25.5e-6)
    with pytest.raises(MeasureError, match="at least 3 needed"):
        blocks.LoadCurve(load_rows()[:2])


def test_commands_set_the_lines_as_the_decoder_would():
    assert blocks.line_commands(5, 1.2) == [f"alter vline{line} dc={1.2 if line in (0, 2) else 0}"
                                            for line in range(19)]
    lines = blocks.block_commands(1.2, AP)
    assert lines[0] == blocks.OP_OPTIONS
    assert not any("lfppin" in line or "print pin_" in line for line in lines)
    # every operating point with the output forced at vref, each code set just before its op
    assert lines.index(f"alter rforce {blocks.FORCING}") < lines.index("op")
    for code in blocks.operating_points():
        printed = lines.index(f"print {blocks.block_name(code, blocks.VREF)}")
        assert lines[printed - 2] == "op"
        assert lines[printed - 3 - 18:printed - 2] == blocks.line_commands(code, 1.2)
        # each line's output switch read in every operating point
        assert lines[printed + 7] == f"let switch_{code}_6 = @n.xcore.xsw6.xmso.nsg13_lv_pmos[ids]"
        assert lines[printed + 20] == "print " + " ".join(f"switch_{code}_{line}" for line in range(19))
    sweeps = [line for line in lines if line.startswith("dc vforce")]
    assert sweeps == ["dc vforce 0.2 0.6 0.2", "dc vforce 0.0 0.9 0.02"]
    # full scale on the load comes last, with the forcing source let go
    assert lines.index(f"alter rforce {blocks.RELEASED}") > lines.index(sweeps[-1])


def test_range_pin_driven_and_read_only_in_the_lfp_range():
    lines = blocks.block_commands(1.2, LFP)
    assert lines.index("alter vlfppin dc=1.2") < lines.index("op")
    reads = [line for line in lines if line.startswith("print pin_")]
    assert reads == [f"print pin_{name}" for name in blocks.pin_runs()]
    assert lines.index("print block_15_400mv") < lines.index("print pin_block_15_400mv")
    assert "v(xcore.xarray.n1_lfp)" in blocks.saved(LFP) and "v(lfppin)" in blocks.saved(LFP)
    assert "v(xcore.xarray.n1_mirror)" in blocks.saved(AP) and "v(lfppin)" not in blocks.saved(AP)


def pin_text(level, names, skip=None):
    return "".join(f"pin_{name} = {level(name)!r}\n" for name in names if name != skip)


def test_range_pin_readings():
    names = blocks.pin_runs()
    blocks.check_pin("Note: a line ngspice prints\n" + pin_text(lambda name: 1.2, names), 1.2, names)
    for low in ("block_240_400mv", "loaded"):
        with pytest.raises(MeasureError, match=f"0.6 V in the {low} run, not high"):
            blocks.check_pin(pin_text(lambda name: 0.6 if name == low else 1.2, names), 1.2, names)
    with pytest.raises(MeasureError, match="no range pin reading of the load_sweep run"):
        blocks.check_pin(pin_text(lambda name: 1.2, names, skip="load_sweep"), 1.2, names)
    with pytest.raises(MeasureError, match="printed twice"):
        blocks.check_pin(pin_text(lambda name: 1.2, names) + "pin_loaded = 1.2\n", 1.2, names)
    with pytest.raises(MeasureError, match="not a number"):
        blocks.check_pin(pin_text(lambda name: 1.2, names).replace("= 1.2", "= high", 1), 1.2, names)


LOADED = {"current": 25.5e-6, "vout": 0.43, "pin_current": 1.001e-6, "vsd1_diode": 0.23, "vsd2_diode": 0.22,
          "vsd1_array": 0.231, "vsd2_array": 0.44}


def loaded_text(values):
    return "".join(f"loaded_{name} = {value!r}\n" for name, value in values.items())


def test_loaded_readings():
    assert blocks.read_loaded("Note: a line\n" + loaded_text(LOADED)) == LOADED
    with pytest.raises(MeasureError, match="of vsd2_array"):
        blocks.read_loaded(loaded_text({name: value for name, value in LOADED.items() if name != "vsd2_array"}))
    with pytest.raises(MeasureError, match="twice"):
        blocks.read_loaded(loaded_text(LOADED) + "loaded_vout = 0.4\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        blocks.staircase(tmp_path / "lfp_linearity.spice")


def test_staircase_is_the_linearity_deck():
    netlist, tran = blocks.staircase(AP.deck)
    assert tran.startswith("tran ")
    includes = [line for line in netlist if line.startswith(".include")]
    assert any("linearity_codes.spice" in line for line in includes)
    assert any("load.spice" in line for line in includes)
    assert not any("$ROOT" in line for line in netlist)
    assert not any(line.lower().startswith((".control", ".end")) for line in netlist)
    assert blocks.schedule_of(netlist, AP.deck) == ROOT / "benches" / "linearity_schedule.txt"


def test_lfp_staircase_keeps_the_range_pin_high():
    deck = CASES / "lfp_linearity.spice"
    netlist, tran = blocks.staircase(deck)
    assert tran == "tran 10n 10204u 0 20u"
    assert "vlfppin lfppin 0 {vdd}" in netlist
    assert blocks.schedule_of(netlist, deck) == ROOT / "benches" / "lfp_linearity_schedule.txt"
    assert (LFP.prefix, LFP.pin) == ("lfp_", "vlfppin")


@pytest.mark.parametrize("codes, count", [([], 0), (["linearity", "function"], 2)])
def test_schedule_needs_one_code_source(tmp_path, codes, count):
    deck = tmp_path / "staircase.spice"
    deck.write_text("* staircase\n.include \"$ROOT/benches/load.spice\"\n"
                    + "".join(f".include \"$ROOT/benches/{name}_codes.spice\"\n" for name in codes)
                    + ".control\ntran 10n 1u\n.endc\n.end\n")
    netlist, _ = blocks.staircase(deck)
    with pytest.raises(MeasureError, match=f"{count} code sources included, one expected"):
        blocks.schedule_of(netlist, deck)


@pytest.mark.parametrize("printed, code", [("Note: Transient op started", 0), ("Error: no such device vline19", 0),
                                           ("block_1_400mv = 1e-7", 1)])
def test_failed_simulation_is_caught(tmp_path, monkeypatch, printed, code):
    # a stand-in for ngspice that prints one line and exits; an operating point that fell back to a transient one
    # voids the run
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="ngspice failed"):
        blocks.simulate(tmp_path, "", [], ["op"])
    assert (tmp_path / "blocks.log").read_text().startswith(printed)


def test_model_in_icarus(icarus):
    currents = line_currents()
    found = blocks.parameters(block_readings(currents), switch_readings(currents))
    (icarus / blocks.PARAMETER_FILE).write_text(blocks.parameter_text(found))
    voltages = {code: 0.2 + 0.4 * code / 255 for code in range(256)}
    (icarus / blocks.VOLTAGE_FILE).write_text(blocks.voltage_text(voltages))
    model = blocks.run_model(icarus)
    for code in (0, 1, 15, 16, 100, 200, 255):
        assert model[code] == pytest.approx(reading(currents, code, voltages[code]), rel=1e-9, abs=1e-16)
    # the conductance term takes current away above vref
    assert model[255] < reading(currents, 255, blocks.VREF)


def test_solved_voltages_sit_on_the_load(icarus):
    # a conductance a hundred times the DAC's, so that the load's voltage moves each code's current visibly
    conductance = -5e-10
    currents = line_currents()
    found = blocks.parameters(block_readings(currents, conductance), switch_readings(currents))
    (icarus / blocks.PARAMETER_FILE).write_text(blocks.parameter_text(found))
    curve = blocks.LoadCurve(load_rows(step=0.001))
    model, voltages = blocks.solve(icarus, curve)
    for code in (1, 16, 128, 255):
        assert voltages[code] == pytest.approx(curve.voltage(model[code]), abs=1e-9)
        assert model[code] == pytest.approx(reading(currents, code, voltages[code], conductance), rel=1e-9)
        assert voltages[code] == pytest.approx(LOAD_VT + (model[code] / LOAD_K) ** 0.5, abs=1e-4)
    # full scale sits near 0.46 V, above vref, so the negative conductance took current away
    assert voltages[255] > blocks.VREF and model[255] < reading(currents, 255, blocks.VREF, conductance)


def test_voltages_that_do_not_settle_fail(icarus):
    found = blocks.parameters(block_readings(line_currents(), -5e-9), switch_readings(line_currents()))
    (icarus / blocks.PARAMETER_FILE).write_text(blocks.parameter_text(found))
    with pytest.raises(MeasureError, match="did not settle in 2 passes"):
        blocks.solve(icarus, blocks.LoadCurve(load_rows()), passes=2)


def write_run(folder, currents, conductance=CONDUCTANCE, zero=ZERO, loaded_shift=0.0, pin=None):
    """A block run's output as ngspice would leave it, with a square-law load."""
    readings = block_readings(currents, conductance, zero)
    printed = "".join(f"{blocks.block_name(code, blocks.VREF)} = {readings[(code, 400)]!r}\n"
                      for code in blocks.operating_points())
    printed += "".join(f"{blocks.switch_name(*key)} = {value!r}\n" for key, value in switch_readings(currents).items())
    (folder / blocks.FULL_SCALE_SWEEP).write_text(sweep_text(
        [[vout, readings[(255, blocks.millivolts(vout))]] for vout in (0.2, 0.4, 0.6)]))
    rows = load_rows(step=0.002)
    for row in rows:
        if abs(row[0] - 0.2) < 1e-9 or abs(row[0] - 0.4) < 1e-9 or abs(row[0] - 0.6) < 1e-9:
            row[1] = readings[(0, blocks.millivolts(row[0]))]
    (folder / blocks.LOAD_SWEEP_FILE).write_text(sweep_text(
        [[vout, dac, vout, forcing, vout, load] for vout, dac, forcing, load in rows]))
    full = reading(currents, 255, 0.46, conductance, zero) + loaded_shift
    printed += loaded_text({**LOADED, "current": full, "vout": 0.46})
    if pin:
        printed += pin_text(lambda name: pin, blocks.pin_runs())
    return printed


def test_evaluate_a_whole_run(icarus):
    printed = write_run(icarus, line_currents())
    currents, voltages, figures = blocks.evaluate(icarus, printed, AP, 1.2)
    assert currents[255] == pytest.approx(reading(line_currents(), 255, voltages[255]), rel=1e-9)
    assert figures["sum_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["mixed_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["full_scale_over_iref"] == pytest.approx(currents[255] / 1.001e-6, rel=1e-3)
    assert figures["vsd1_diode_v"] == 0.23
    assert (icarus / blocks.PARAMETER_FILE).read_text().startswith("vref ")


def test_evaluate_fails_when_full_scale_on_the_load_misses_the_model(icarus):
    printed = write_run(icarus, line_currents(), loaded_shift=0.06 * UNIT)
    with pytest.raises(MeasureError, match="full scale on the load misses the model by -0.06"):
        blocks.evaluate(icarus, printed, AP, 1.2)


def test_evaluate_of_the_lfp_range_reads_its_pin_and_prefix(icarus):
    currents = line_currents(UNIT / 10)
    with pytest.raises(MeasureError, match="no range pin reading"):
        blocks.evaluate(icarus, write_run(icarus, currents, zero=ZERO / 10), LFP, 1.2)
    printed = write_run(icarus, currents, zero=ZERO / 10, pin=1.2)
    model, _, _ = blocks.evaluate(icarus, printed, LFP, 1.2)
    assert (icarus / blocks.PARAMETER_FILE).read_text().startswith("lfp_vref ")
    assert model[255] == pytest.approx(sum(currents) + ZERO / 10, rel=1e-3)


def run_bench(tmp_path, script, arguments=(), settings=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings or {})
    return subprocess.run([sys.executable, script, *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


@pytest.mark.parametrize("script", ["benches/linearity.py", "benches/model.py"])
def test_bench_without_its_settings_fails(tmp_path, script):
    done = run_bench(tmp_path, script)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("script", ["benches/linearity.py", "benches/model.py"])
@pytest.mark.parametrize("arguments, message", [(["--range", "nokit"], "invalid choice: 'nokit'"),
                                                (["--range", "lfp"], ""), (["--range", "ap"], "absent.spice: no such file")])
def test_bench_refuses_a_bad_range_or_header(tmp_path, script, arguments, message):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    done = run_bench(tmp_path, script, arguments, settings)
    assert done.returncode == 1
    assert done.stderr.startswith(Path(script).stem + ": ") and message in done.stderr
    assert " = " not in done.stdout
