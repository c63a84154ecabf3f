import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decoder_bench"
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("decoder_bench", ROOT / "benches" / "decoder.py")
decoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder)

RTL = ["rtl/idac_decoder.sv", "rtl/idac_register.sv", "rtl/idac_logic.sv"]


def bench(folder, *arguments):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "benches/decoder.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(found) == ["failures", "unknown_outputs", "checks"]
    return {name: int(value) for name, value in found.items()}


def refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("decoder: ")
    return done.stderr


def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    for name in decoder.KIT_MODELS:
        assert (folder / name).is_file(), f"{folder / name} is missing"
    return folder


# summary line

def test_summary_known_answer():
    assert decoder.summary((CASES / "summary_known.log").read_text()) == (2746, 12, 3)


@pytest.mark.parametrize("case, reason", [
    ("summary_missing.log", "no summary line"),
    ("summary_garbled.log", "garbled summary line"),
    ("summary_twice.log", "2 summary lines"),
])
def test_summary_rejects(case, reason):
    with pytest.raises(MeasureError, match=reason):
        decoder.summary((CASES / case).read_text())


# whole bench

def test_rtl_passes(tmp_path):
    kit_models()
    assert figures(bench(tmp_path)) == {"failures": 0, "unknown_outputs": 0, "checks": decoder.CHECKS}
    log = (tmp_path / "decoder_run.log").read_text()
    assert "idac_model: unknown" not in log


def test_gate_level_passes(tmp_path):
    kit_models()
    assert shutil.which("make"), "make is not installed"
    built = subprocess.run(["make", "decoder"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    netlist = ROOT / "build" / "decoder" / "idac_logic.v"
    assert len(re.findall(r"^\s*sg13g2_dfrbp", netlist.read_text(), re.M)) == 20
    done = bench(tmp_path, "--design", str(netlist))
    assert figures(done) == {"failures": 0, "unknown_outputs": 0, "checks": decoder.CHECKS}


def register_case(folder, name):
    design = [RTL[0], str(CASES / name), RTL[2]]
    return figures(bench(folder, *(word for name in design for word in ("--design", name))))


def test_reset_taken_only_at_clk_counts_unknowns(tmp_path):
    # five checks before the first write see 19 unknown lines and an unknown
    # range each. the model has not evaluated before the first write, so its
    # current reads 0. the asynchronous resets of eight codes miss 7 checks
    # each, of the lines and the current in the action-potential range and of
    # the range too in the LFP range
    found = register_case(tmp_path, "idac_register_sync_reset.sv")
    assert found == {"failures": 5 * 2 + 8 * 7 * (2 + 3), "unknown_outputs": 5 * 20, "checks": decoder.CHECKS}


def test_range_flop_left_out_of_the_reset_fails(tmp_path):
    # the range stays unknown until the first write, so the five checks before
    # it see an unknown range and an unknown current. each reset from the LFP
    # range leaves the range set for its 7 checks, with every line cleared, so
    # only the range fails there
    found = register_case(tmp_path, "idac_register_lfp_not_cleared.sv")
    assert found == {"failures": 5 * 2 + 8 * 7, "unknown_outputs": 5 * 2, "checks": decoder.CHECKS}


def test_thermometer_off_by_one_is_caught(tmp_path):
    # one segment too many below code 240 in either range, so most writes fail
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / RTL[0], tmp_path / RTL[0])
    patch = ROOT / "tests" / "faults" / "thermometer_off_by_one.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    (tmp_path / "run").mkdir()
    design = [str(tmp_path / RTL[0]), RTL[1], RTL[2]]
    found = figures(bench(tmp_path / "run", *(word for name in design for word in ("--design", name))))
    assert found["unknown_outputs"] == 0
    assert found["failures"] > 1000


@pytest.mark.parametrize("case, reason", [
    ("garbled.sv", "iverilog failed"),
    ("idac_logic_fatal.sv", "vvp failed: FATAL"),
    ("idac_logic_early_finish.sv", "no summary line"),
    ("absent.sv", "no such file"),
])
def test_bench_refuses(tmp_path, case, reason):
    design = [RTL[0], RTL[1], str(CASES / case)]
    stderr = refused(bench(tmp_path, *(word for name in design for word in ("--design", name))))
    assert reason in stderr


def test_too_few_checks_fail(tmp_path, monkeypatch):
    kit_models()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decoder, "CHECKS", decoder.CHECKS + 1)
    with pytest.raises(MeasureError, match=f"{decoder.CHECKS - 1} checks, {decoder.CHECKS} expected"):
        decoder.main([])


def test_no_signoff_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "benches/decoder.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert "SIGNOFF_DIR is not set" in refused(done)


# model alone

def model(folder, parameters):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_alone_tb", f'-DMODEL_PARAMETERS="{parameters}"',
                               "-o", str(image), str(ROOT / "model" / "idac_model.sv"), str(CASES / "model_alone_tb.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)


# 19 units at 0.5 V: action-potential set 20 nA + 1.9 uA + 19 x 100 nS x 0.1 V,
# LFP set 3 nA + 190 nA + 19 x 20 nS x 0.2 V, with its own vref of 0.3 V
AP_CURRENT = 2.11e-6
LFP_CURRENT = 2.69e-7


def printed(done, what):
    found = re.search(rf"^model_alone_tb: {what} iout (\S+) nan ([01])$", done.stdout, re.M)
    assert found, done.stdout
    return float(found[1]), found[2] == "1"


@pytest.mark.parametrize("case, ap, lfp", [
    ("both_ranges.params", AP_CURRENT, LFP_CURRENT),
    ("conductance.params", AP_CURRENT, None),
    ("lfp_conductance.params", None, LFP_CURRENT),
    ("lfp_missing_line7.params", AP_CURRENT, None),
])
def test_model_current_in_each_range(tmp_path, case, ap, lfp):
    done = model(tmp_path, CASES / case)
    assert done.returncode == 0, done.stdout + done.stderr
    for what, expected, name in (("ap", ap, "action-potential range"), ("lfp", lfp, "LFP range")):
        current, unknown = printed(done, what)
        if expected is None:
            assert unknown, f"{what}: {current}"
            assert f"holds no complete {name} set" in done.stdout
            assert f"idac_model: no {name} parameters in {CASES / case}, output unknown" in done.stdout
        else:
            assert not unknown and current == pytest.approx(expected, abs=1e-13), what
            assert f"no {name} parameters" not in done.stdout


def test_model_unknown_range_or_code(tmp_path):
    done = model(tmp_path, CASES / "both_ranges.params")
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed(done, "unknown range")[1]
    assert "idac_model: unknown range input lfp = x, output unknown" in done.stdout
    assert printed(done, "unknown code")[1]
    assert "idac_model: unknown code input on = 000000000000x010011" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("missing_line7.params", "lacks parameters"),
    ("lfp_line19.params", "unknown parameter lfp_line19"),
    ("absent.params", "cannot open"),
])
def test_model_refuses_parameters(tmp_path, case, message):
    done = model(tmp_path, CASES / case)
    assert done.returncode != 0
    assert re.search(rf"^FATAL: .*idac_model: .*{message}", done.stdout, re.M), done.stdout
    assert "model_alone_tb: ap" not in done.stdout
