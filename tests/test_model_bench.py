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


def line_currents():
    # every line a little off its weight, each by a different amount
    return [bench.units(line) * UNIT * (1 + 0.001 * (line + 1) * (-1) ** line) for line in range(bench.LINES)]


def on_lines(code):
    return [bit for bit in range(4) if code >> bit & 1] + [4 + segment for segment in range(code >> 4)]


def reading(currents, code, vout):
    lines = on_lines(code)
    units = sum(bench.units(line) for line in lines)
    return ZERO + sum(currents[line] for line in lines) + units * CONDUCTANCE * (vout - bench.VREF)


def blocks(currents):
    return {(code, bench.millivolts(vout)): reading(currents, code, vout) for code, vout in bench.block_runs()}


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


def test_staircase_is_the_linearity_bench():
    netlist, tran = bench.staircase()
    assert tran.startswith("tran ")
    includes = [line for line in netlist if line.startswith(".include")]
    assert any("linearity_codes.spice" in line for line in includes)
    assert any("load.spice" in line for line in includes)
    assert not any("$ROOT" in line for line in netlist)
    assert not any(line.lower().startswith((".control", ".end")) for line in netlist)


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


@pytest.mark.parametrize("printed, code", [("Note: Transient op started", 0), ("Error: no such device vpin9", 0),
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
