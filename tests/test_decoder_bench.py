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
    assert len(re.findall(r"^\s*sg13g2_dfrbp", netlist.read_text(), re.M)) == 19
    done = bench(tmp_path, "--design", str(netlist))
    assert figures(done) == {"failures": 0, "unknown_outputs": 0, "checks": decoder.CHECKS}


def test_reset_taken_only_at_clk_counts_unknowns(tmp_path):
    # five checks before the first write see 19 unknown lines each, and the
    # asynchronous resets of eight codes miss 7 checks of both kinds each. the
    # model has not evaluated before the first write, so its current reads 0
    design = [RTL[0], str(CASES / "idac_register_sync_reset.sv"), RTL[2]]
    done = bench(tmp_path, *(word for name in design for word in ("--design", name)))
    assert figures(done) == {"failures": 5 + 8 * 7 * 2, "unknown_outputs": 5 * 19, "checks": decoder.CHECKS}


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


def test_model_current_and_unknown_code(tmp_path):
    # 19 units at 0.1 V above vref: 20 nA + 1.9 uA + 19 x 100 nS x 0.1 V
    done = model(tmp_path, CASES / "conductance.params")
    assert done.returncode == 0, done.stdout + done.stderr
    known = re.search(r"^model_alone_tb: known iout (\S+)$", done.stdout, re.M)
    assert known, done.stdout
    assert float(known[1]) == pytest.approx(2.11e-6, abs=1e-12)
    assert "idac_model: unknown code input on = 000000000000x010011" in done.stdout
    assert re.search(r"^model_alone_tb: unknown iout \S+ nan 1$", done.stdout, re.M), done.stdout


@pytest.mark.parametrize("case, message", [
    ("missing_line7.params", "lacks parameters"),
    ("absent.params", "cannot open"),
])
def test_model_refuses_parameters(tmp_path, case, message):
    done = model(tmp_path, CASES / case)
    assert done.returncode != 0
    assert re.search(rf"^FATAL: .*idac_model: .*{message}", done.stdout, re.M), done.stdout
    assert "model_alone_tb: known" not in done.stdout
