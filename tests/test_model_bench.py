import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.linearity import linearity  # noqa: E402

# loaded by path, since the model folder beside the bench would take the name
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

UNIT = 100e-9
CONDUCTANCE = -5e-12
ZERO = 1e-11


def line_currents(unit=UNIT):
    # every line a little off its weight, each by a different amount
    return [bench.units(line) * unit * (1 + 0.001 * (line + 1) * (-1) ** line) for line in range(bench.LINES)]


def on_lines(code):
    return [bit for bit in range(4) if code >> bit & 1] + [4 + segment for segment in range(code >> 4)]


def reading(currents, code, vout, conductance=CONDUCTANCE, zero=ZERO):
    lines = on_lines(code)
    units = sum(bench.units(line) for line in lines)
    return zero + sum(currents[line] for line in lines) + units * conductance * (vout - bench.VREF)


def blocks(currents, conductance=CONDUCTANCE, zero=ZERO):
    return {(code, bench.millivolts(vout)): reading(currents, code, vout, conductance, zero)
            for code, vout in bench.block_runs()}


def test_block_runs_cover_every_line():
    runs = bench.block_runs()
    assert len(runs) == len(set(runs))
    for line in range(bench.LINES):
        on, off = bench.line_codes(line)
        assert (on, bench.VREF) in runs and (off, bench.VREF) in runs
        assert set(on_lines(on)) - set(on_lines(off)) == {line}
    assert bench.line_codes(4) == (16, 0)
    assert bench.line_codes(18) == (240, 224)
    for code in (0, 255):
        assert (code, bench.VOUT_LOW) in runs and (code, bench.VOUT_HIGH) in runs


def test_known_parameters():
    currents = line_currents()
    found = bench.parameters(blocks(currents))
    assert found["vref"] == bench.VREF
    assert found["zero_current"] == pytest.approx(ZERO, rel=1e-9)
    assert found["unit_conductance"] == pytest.approx(CONDUCTANCE, rel=1e-6)
    for line in range(bench.LINES):
        assert found[f"line{line}"] == pytest.approx(currents[line], rel=1e-9)
    assert bench.sum_error(found, blocks(currents)) == pytest.approx(0, abs=1e-15)


def test_a_segment_is_sixteen_units():
    currents = [bench.units(line) * UNIT for line in range(bench.LINES)]
    found = bench.parameters(blocks(currents))
    assert found["line4"] == pytest.approx(16 * found["line0"], rel=1e-9)
    assert found["line18"] == pytest.approx(16 * UNIT, rel=1e-9)
    assert found["line3"] == pytest.approx(8 * UNIT, rel=1e-9)


def test_current_falling_with_the_output_gives_a_negative_conductance():
    found = bench.parameters(blocks(line_currents()))
    assert found["unit_conductance"] < 0
    with pytest.raises(MeasureError, match="must rise"):
        bench.parameters(blocks(line_currents()), low=bench.VOUT_HIGH, high=bench.VOUT_LOW)


def test_missing_block_reading_fails():
    readings = blocks(line_currents())
    del readings[(160, 400)]
    with pytest.raises(MeasureError, match="code 160 at 0.4 V"):
        bench.parameters(readings)


def test_printed_readings():
    text = "".join(f"{bench.block_name(code, vout)} = {value!r}\n"
                   for (code, vout), value in zip(bench.block_runs(), range(1, 100)))
    found = bench.read_blocks("Note: a line ngspice prints\n" + text)
    assert found[(0, 400)] == 1
    assert found[(255, 600)] == len(bench.block_runs())


@pytest.mark.parametrize("case, message", [("printed_twice.txt", "twice"), ("not_a_number.txt", "not a number"),
                                           ("nan.txt", "not a finite")])
def test_bad_printed_readings_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        bench.read_blocks((CASES / case).read_text())


@pytest.mark.parametrize("model_bow, transistor_bow", [(0.3, -0.1), (-0.1, 0.3), (0.05, 0.25)])
def test_inl_error_takes_each_worst(model_bow, transistor_bow):
    def bowed(bow):
        return {code: (code + bow * code * (255 - code) / 127.5**2) * UNIT for code in range(256)}
    model = linearity(bowed(model_bow))
    transistors = linearity(bowed(transistor_bow))
    expected = abs(abs(model_bow) - abs(transistor_bow)) * 127 * 128 / 127.5**2
    assert bench.inl_error(model, transistors) == pytest.approx(expected)
    assert bench.inl_error(transistors, model) == pytest.approx(expected)


@pytest.mark.parametrize("scale, dac_range", [(1.0, "ap"), (0.1, "lfp")])
def test_compare_reads_lsb_of_the_range(scale, dac_range):
    # a bow of 0.3 LSB of the range against a straight line, in each range's own current
    def bowed(bow):
        return {code: (code + bow * code * (255 - code) / 127.5**2) * UNIT * scale for code in range(256)}
    figures = bench.compare(bowed(0.3), bowed(0.0), dac_range)
    assert figures["inl_error_lsb"] == pytest.approx(0.3 * 127 * 128 / 127.5**2)
    assert figures["model_full_scale_ua"] == pytest.approx(25.5 * scale)


def test_compare_of_the_lfp_range_in_the_action_potential_lsb_fails():
    currents = {code: code * UNIT / 10 for code in range(256)}
    with pytest.raises(MeasureError, match="no current"):
        bench.compare(currents, currents, "ap")
    assert bench.compare(currents, currents, "lfp")["inl_error_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code, high", [(0, []), (5, [0, 2]), (16, [4]), (255, list(range(19)))])
def test_block_runs_set_the_lines_as_the_decoder_would(code, high):
    commands = bench.line_commands(code, 1.2)
    assert commands == [f"alter vline{line} dc={1.2 if line in high else 0}" for line in range(19)]


def test_staircase_is_the_linearity_bench():
    deck, prefix, pin = bench.RANGES["ap"]
    assert deck == ROOT / "benches" / "linearity.spice" and prefix == "" and pin is None
    netlist, tran = bench.staircase(deck)
    assert tran.startswith("tran ")
    includes = [line for line in netlist if line.startswith(".include")]
    assert any("linearity_codes.spice" in line for line in includes)
    assert any("load.spice" in line for line in includes)
    assert not any("$ROOT" in line for line in netlist)
    assert not any(line.lower().startswith((".control", ".end")) for line in netlist)
    assert bench.schedule_of(netlist, deck) == ROOT / "benches" / "linearity_schedule.txt"


def test_lfp_staircase_keeps_the_range_pin_high():
    deck = CASES / "lfp_linearity.spice"
    netlist, tran = bench.staircase(deck)
    assert tran == "tran 10n 10204u 0 20u"
    assert "vlfppin lfppin 0 {vdd}" in netlist
    assert bench.schedule_of(netlist, deck) == ROOT / "benches" / "lfp_linearity_schedule.txt"
    assert bench.RANGES["lfp"][1:] == ("lfp_", "vlfppin")


@pytest.mark.parametrize("codes, count", [([], 0), (["linearity", "function"], 2)])
def test_schedule_needs_one_code_source(tmp_path, codes, count):
    deck = tmp_path / "staircase.spice"
    deck.write_text("* staircase\n.include \"$ROOT/benches/load.spice\"\n"
                    + "".join(f".include \"$ROOT/benches/{name}_codes.spice\"\n" for name in codes)
                    + ".control\ntran 10n 1u\n.endc\n.end\n")
    netlist, _ = bench.staircase(deck)
    with pytest.raises(MeasureError, match=f"{count} code sources included, one expected"):
        bench.schedule_of(netlist, deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        bench.staircase(tmp_path / "lfp_linearity.spice")


def test_range_pin_driven_and_read_only_in_the_lfp_range():
    ap = bench.commands("tran 10n 1u", 1.2)
    assert not any("lfppin" in line or "pin_" in line for line in ap)
    lfp = bench.commands("tran 10n 1u", 1.2, "vlfppin")
    assert lfp[1] == "save i(vmeas) v(load) v(lfppin)"
    # held high before the first block run and read in every one
    assert lfp.index("alter vlfppin dc=1.2") < lfp.index("op")
    assert lfp.index("print pin_staircase") < lfp.index("alter vlfppin dc=1.2")
    reads = [line for line in lfp if line.startswith("print pin_block_")]
    assert len(reads) == len(bench.block_runs())
    assert lfp.index("print block_0_400mv") < lfp.index("print pin_block_0_400mv")


def pin_text(level, skip=None):
    names = ["staircase"] + [bench.block_name(code, vout) for code, vout in bench.block_runs()]
    return "".join(f"pin_{name} = {level(name)!r}\n" for name in names if name != skip)


def test_range_pin_readings():
    bench.check_pin("Note: a line ngspice prints\n" + pin_text(lambda name: 1.2), 1.2)
    # a pin that fell in one run, in the staircase or in a block run
    for low in ("staircase", "block_255_600mv"):
        with pytest.raises(MeasureError, match=f"0.6 V in the {low} run, not high"):
            bench.check_pin(pin_text(lambda name: 0.6 if name == low else 1.2), 1.2)
    with pytest.raises(MeasureError, match="no range pin reading of the block_16_400mv run"):
        bench.check_pin(pin_text(lambda name: 1.2, skip="block_16_400mv"), 1.2)
    with pytest.raises(MeasureError, match="printed twice"):
        bench.check_pin(pin_text(lambda name: 1.2) + "pin_staircase = 1.2\n", 1.2)
    with pytest.raises(MeasureError, match="not a number"):
        bench.check_pin(pin_text(lambda name: 1.2).replace("= 1.2", "= high", 1), 1.2)
    with pytest.raises(MeasureError, match="no range pin reading of the staircase run"):
        bench.check_pin("", 1.2)


@pytest.fixture
def icarus(tmp_path, monkeypatch):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return tmp_path


def test_model_in_icarus(icarus):
    currents = line_currents()
    found = bench.parameters(blocks(currents))
    (icarus / bench.PARAMETER_FILE).write_text(bench.parameter_text(found))
    voltages = {code: 0.2 + 0.4 * code / 255 for code in range(256)}
    (icarus / "model_voltage.txt").write_text(bench.voltage_text(voltages))
    model = bench.run_model(icarus)
    for code in (0, 1, 15, 16, 100, 200, 255):
        assert model[code] == pytest.approx(reading(currents, code, voltages[code]), rel=1e-9, abs=1e-16)
    # the conductance term takes current away above vref
    assert model[255] < reading(currents, 255, bench.VREF)


# the LFP range: a tenth of the unit current and a fifth of the conductance, so that no set can pass for the other
LFP_UNIT = 10e-9
LFP_CONDUCTANCE = -1e-12
LFP_ZERO = 3e-12


def lfp_found():
    return bench.parameters(blocks(line_currents(LFP_UNIT), LFP_CONDUCTANCE, LFP_ZERO))


def test_lfp_parameter_names():
    text = bench.parameter_text(lfp_found(), bench.RANGES["lfp"][1])
    names = [line.split()[0] for line in text.splitlines()]
    assert names == ["lfp_vref", "lfp_zero_current", "lfp_unit_conductance"] + [f"lfp_line{line}" for line in range(19)]
    assert [line.split()[0] for line in bench.parameter_text(lfp_found()).splitlines()] == [name[4:] for name in names]


def test_lfp_model_in_icarus(icarus):
    currents = line_currents(LFP_UNIT)
    found = lfp_found()
    assert found["unit_conductance"] == pytest.approx(LFP_CONDUCTANCE, rel=1e-6)
    (icarus / bench.PARAMETER_FILE).write_text(bench.parameter_text(found, "lfp_"))
    voltages = {code: 0.6 - 0.4 * code / 255 for code in range(256)}
    (icarus / "model_voltage.txt").write_text(bench.voltage_text(voltages))
    model = bench.run_model(icarus, lfp=True)
    for code in (0, 1, 15, 16, 100, 200, 255):
        expected = reading(currents, code, voltages[code], LFP_CONDUCTANCE, LFP_ZERO)
        assert model[code] == pytest.approx(expected, rel=1e-9, abs=1e-17)
    # below vref the conductance term adds current
    assert model[255] > reading(currents, 255, bench.VREF, LFP_CONDUCTANCE, LFP_ZERO)

    # the file holds the LFP range only, so the action-potential range is unknown
    with pytest.raises(MeasureError, match="not a finite current"):
        bench.run_model(icarus, lfp=False)
    assert "no action-potential range parameters" in (icarus / "icarus.log").read_text()


def test_one_file_with_both_ranges(icarus):
    ap, lfp = line_currents(), line_currents(LFP_UNIT)
    text = bench.parameter_text(lfp_found(), "lfp_") + bench.parameter_text(bench.parameters(blocks(ap)))
    (icarus / bench.PARAMETER_FILE).write_text(text)
    (icarus / "model_voltage.txt").write_text(bench.voltage_text({code: 0.5 for code in range(256)}))
    for selected, currents, conductance, zero in ((False, ap, CONDUCTANCE, ZERO), (True, lfp, LFP_CONDUCTANCE, LFP_ZERO)):
        model = bench.run_model(icarus, lfp=selected)
        for code in (0, 7, 128, 255):
            assert model[code] == pytest.approx(reading(currents, code, 0.5, conductance, zero), rel=1e-9, abs=1e-17)


def test_model_with_a_parameter_missing_fails(icarus):
    shutil.copy(CASES / "missing_line5.params", icarus / bench.PARAMETER_FILE)
    (icarus / "model_voltage.txt").write_text(bench.voltage_text({code: bench.VREF for code in range(256)}))
    with pytest.raises(MeasureError, match="vvp exited"):
        bench.run_model(icarus)
    assert "lacks parameters" in (icarus / "icarus.log").read_text()


@pytest.mark.parametrize("codes", [256, 255])
def test_model_with_garbled_or_missing_voltages_fails(icarus, codes):
    (icarus / bench.PARAMETER_FILE).write_text(bench.parameter_text(bench.parameters(blocks(line_currents()))))
    rows = (CASES / "garbled_voltage.txt").read_text().splitlines()
    if codes == 255:
        rows = [row for row in rows if not row.startswith("100 ")]
    (icarus / "model_voltage.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="model_voltage.txt"):
        bench.run_model(icarus)


def test_bench_without_its_settings_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("arguments, message", [(["--range", "nokit"], "invalid choice: 'nokit'"),
                                                (["--range", "lfp"], ""), (["--range", "ap"], "absent.spice: no such file")])
def test_bench_refuses_a_bad_range_or_header(tmp_path, arguments, message):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    done = subprocess.run([sys.executable, "benches/model.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("model: ") and message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("printed, code", [("Note: Transient op started", 0), ("Error: no such device vline19", 0),
                                           ("block_0_400mv = 1e-11", 1)])
def test_failed_simulation_is_caught(tmp_path, monkeypatch, printed, code):
    # a stand-in for ngspice that prints one line and exits
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench.simulate(tmp_path, "", [], ["op"])
    assert (tmp_path / "model.log").read_text().startswith(printed)
