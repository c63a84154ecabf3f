import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
LSB = 100e-9
FULL = 25.5e-6


def write(path, rows, header="v-sweep i(vmeas)"):
    lines = [f" {header}"] + ["".join(f" {value:.8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(module, *args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def refused(done):
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()


def transfer(high=None):
    rows = [[code, code * LSB] for code in range(256)]
    if high is not None:
        rows[200][1] += high * LSB
    return rows


def sequence():
    return [[code, code * LSB] for code in (0, 3, 64, 128, 255)]


def sweep():
    return [[step / 100, FULL] for step in range(10, 71)]


def record():
    rows = []
    for index in range(6001):
        time = index * 1e-9
        rows.append([time, FULL * (1 - math.exp(-(time - 1e-6) / 100e-9)) if time >= 1e-6 else 0.0])
    return rows


GOOD = {
    "linearity": (transfer, [], {"dnl_max_lsb", "inl_max_lsb", "full_scale_ua"}),
    "function": (sequence, [], {"worst_error_lsb", "full_scale_ua"}),
    "compliance": (sweep, [], {"full_scale_change_lsb"}),
    "settling": (record, ["--step", "1e-6"], {"full_scale_settle_us"}),
}
DEFAULTS = {"linearity": "transfer.txt", "function": "function.txt", "compliance": "compliance.txt",
            "settling": "settling.txt"}


@pytest.mark.parametrize("module", GOOD)
def test_default_file_is_found_in_signoff_dir(module, tmp_path):
    rows, extra, names = GOOD[module]
    write(tmp_path / DEFAULTS[module], rows())
    found = figures(run(module, *extra, folder=tmp_path))
    assert set(found) == names
    assert all(math.isfinite(value) for value in found.values())


def test_linearity_figures(tmp_path):
    found = figures(run("linearity", write(tmp_path / "t.txt", transfer(high=-0.4))))
    assert found == pytest.approx({"dnl_max_lsb": 0.4, "inl_max_lsb": 0.4, "full_scale_ua": 25.5})


def test_settling_figure(tmp_path):
    found = figures(run("settling", write(tmp_path / "t.txt", record()), "--step", "1e-6"))
    assert found["full_scale_settle_us"] == pytest.approx(0.1 * math.log(FULL / 50e-9), rel=0.02)


@pytest.mark.parametrize("module", GOOD)
def test_missing_file(module, tmp_path):
    refused(run(module, tmp_path / "none.txt", *GOOD[module][1]))
    refused(run(module, *GOOD[module][1], folder=tmp_path))


@pytest.mark.parametrize("module", GOOD)
@pytest.mark.parametrize("case", ["garbled.txt", "nan.txt", "three_columns.txt", "header_only.txt"])
def test_bad_table(module, case):
    refused(run(module, CASES / case, *GOOD[module][1]))


@pytest.mark.parametrize("module", ["linearity", "function"])
def test_duplicated_code(module, tmp_path):
    rows = GOOD[module][0]()
    rows.insert(2, list(rows[2]))
    refused(run(module, write(tmp_path / "t.txt", rows)))


def test_missing_code(tmp_path):
    rows = transfer()
    del rows[131]
    refused(run("linearity", write(tmp_path / "t.txt", rows)))
    refused(run("function", write(tmp_path / "f.txt", sequence()[1:])))


@pytest.mark.parametrize("module", GOOD)
def test_no_current(module, tmp_path):
    rows = [[first, second * 0.3] for first, second in GOOD[module][0]()]
    refused(run(module, write(tmp_path / "t.txt", rows), *GOOD[module][1]))


@pytest.mark.parametrize("steps", [["--step", "abc"], ["--step", "nan"], [], ["--step", "3e-6", "--step", "2e-6"]])
def test_settling_bad_steps(steps, tmp_path):
    refused(run("settling", write(tmp_path / "t.txt", record()), *steps))


def test_unknown_option(tmp_path):
    refused(run("linearity", write(tmp_path / "t.txt", transfer()), "--bogus"))


# local-field-potential range: the same code at a tenth of the current, errors in its own 10 nA LSB
def tenth(rows, columns=(1,)):
    return [[value / 10 if index in columns else value for index, value in enumerate(row)] for row in rows]


LFP = {
    "linearity": lambda: tenth(transfer(high=-0.4)),
    "function": lambda: tenth([[0, 0.0], [3, 3 * LSB], [64, 64 * LSB + 0.3 * LSB], [128, 128 * LSB], [255, 255 * LSB]]),
    "compliance": lambda: tenth([[step / 100, FULL + (step - 10) * 0.15 * LSB / 60] for step in range(10, 71)]),
    "settling": lambda: tenth(record()),
}


@pytest.mark.parametrize("module", LFP)
def test_lfp_range_is_refused_as_no_current_in_the_ap_range(module, tmp_path):
    refused(run(module, write(tmp_path / "t.txt", LFP[module]()), *GOOD[module][1]))
    refused(run(module, write(tmp_path / "t.txt", LFP[module]()), *GOOD[module][1], "--range", "ap"))


def test_lfp_linearity_in_endpoint_lsb(tmp_path):
    found = figures(run("linearity", write(tmp_path / "t.txt", LFP["linearity"]()), "--range", "lfp"))
    assert found == pytest.approx({"dnl_max_lsb": 0.4, "inl_max_lsb": 0.4, "full_scale_ua": 2.55})


def test_lfp_function_error_in_its_nominal_lsb(tmp_path):
    # 64 sits 3 nA high, 0.3 of the 10 nA LSB, not 0.03 of the action-potential one
    found = figures(run("function", write(tmp_path / "t.txt", LFP["function"]()), "--range", "lfp"))
    assert found["worst_error_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert found["full_scale_ua"] == pytest.approx(2.55)


def test_lfp_compliance_in_its_nominal_lsb(tmp_path):
    # 1 nA from 0.2 to 0.6 V is 0.1 of the 10 nA LSB
    found = figures(run("compliance", write(tmp_path / "t.txt", LFP["compliance"]()), "--range", "lfp"))
    assert found["full_scale_change_lsb"] == pytest.approx(0.1, rel=1e-6)


def test_lfp_settling_to_half_its_lsb(tmp_path):
    # an exponential of 100 ns from 2.55 uA reaches 5 nA after 0.1 us times ln(510)
    found = figures(run("settling", write(tmp_path / "t.txt", LFP["settling"]()), "--step", "1e-6", "--range", "lfp"))
    assert found["full_scale_settle_us"] == pytest.approx(0.1 * math.log(FULL / 10 / 5e-9), rel=0.02)


@pytest.mark.parametrize("module", LFP)
@pytest.mark.parametrize("value", ["nokit", "", "LFP"])
def test_unknown_range(module, value, tmp_path):
    refused(run(module, write(tmp_path / "t.txt", LFP[module]()), *GOOD[module][1], "--range", value))
