import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"
PLOTS = ("datasheet_transfer.png", "datasheet_compliance.png", "datasheet_step.png")

sys.path.insert(0, str(ROOT))

from measure import sequence  # noqa: E402

LSB = 100e-9
LEAK = 1e-9
TAU = 20e-9
SCALES = {"typical": 1.0, "slow": 0.99, "fast": 1.01}


def module():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {first:.10e}  {second:.10e} \n" for first, second in rows))


def staircase(errors):
    """Two samples in each code window, the last at its end, as the linearity deck writes them."""
    windows = sequence.schedule(str(ROOT / "benches" / "linearity_schedule.txt"))
    rows = [(0.0, LEAK)]
    for code, start, end in windows:
        current = LEAK + code * LSB + errors.get(code, 0.0)
        rows += [((start + end) / 2, current), (end, current)]
    return rows


def step(scale):
    full = 255 * LSB * scale
    rows = []
    for index in range(4001):
        time = index * 10e-9
        if time < 20e-6:
            current = 0.0
        elif time < 30e-6:
            current = full * (1 - math.exp(-(time - 20e-6) / TAU))
        else:
            current = full * math.exp(-(time - 30e-6) / TAU)
        rows.append((time, current))
    return rows


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    spec = folder / "spec"
    write(spec / "staircase" / "typical" / "transfer.txt", staircase({128: 30e-9}))
    for index in range(1, 11):
        write(spec / "staircase" / f"typical_sample_{index}" / "transfer.txt", staircase({10 * index: -20e-9}))
    voltages = [0.2 + 0.01 * index for index in range(41)]
    write(spec / "compliance" / "slow" / "compliance.txt",
          [(voltage, 25.5e-6 - 20e-9 * (0.6 - voltage) / 0.4) for voltage in voltages])
    for corner, scale in SCALES.items():
        write(spec / "settling" / corner / "settling.txt", step(scale))
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


def draw(run, out):
    # the staircases of make linearity stand in the same folder as the sign-off's runs here
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--staircases", str(run), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


def failed(done, out, *words):
    assert done.returncode == 1
    for word in words:
        assert word in done.stderr
    assert not list(out.iterdir())


def test_known_answers(run):
    data, folders = module().load(run, run)
    assert len(folders) == 15

    nominal = data["transfer"]["nominal"]
    assert nominal["dnl"][128] == pytest.approx(0.3, abs=1e-6)
    assert nominal["dnl"][129] == pytest.approx(-0.3, abs=1e-6)
    assert nominal["inl"][128] == pytest.approx(0.3, abs=1e-6)
    assert nominal["currents"][255] == pytest.approx(LEAK + 255 * LSB)
    assert data["transfer"]["samples"][0]["inl"][10] == pytest.approx(-0.2, abs=1e-6)

    change = dict((round(voltage, 3), value) for voltage, value in data["compliance"])
    assert change[0.2] == pytest.approx(0.0, abs=1e-6)
    assert change[0.6] == pytest.approx(0.2, abs=1e-6)

    for corner, scale in SCALES.items():
        rising, falling = data["step"][corner]
        assert rising["final"] == pytest.approx(255 * LSB * scale, rel=1e-6)
        assert falling["final"] == pytest.approx(0.0, abs=1e-12)
        assert rising["trace"][0][0] == pytest.approx(-50e-9)
        later = [current for time, current in rising["trace"] if abs(time - 100e-9) < 1e-12]
        assert later == [pytest.approx(255 * LSB * scale * (1 - math.exp(-5)), rel=1e-6)]


def test_missing_run_folder(tmp_path, out):
    failed(draw(tmp_path / "absent", out), out, "absent: no such run folder")


def test_missing_staircase_folder(run, tmp_path, out):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), "--staircases", str(tmp_path / "absent"),
                           "--out", str(out)], capture_output=True, text=True, timeout=300)
    failed(done, out, "absent: no such run folder")


def test_missing_sample(run, out):
    shutil.rmtree(run / "spec" / "staircase" / "typical_sample_10")
    failed(draw(run, out), out, "typical_sample_10: no such run folder")


def test_missing_file(run, out):
    (run / "spec" / "compliance" / "slow" / "compliance.txt").unlink()
    failed(draw(run, out), out, "compliance.txt: no such file")


@pytest.mark.parametrize("case, target, reason", [
    ("transfer_garbled.txt", "staircase/typical_sample_4/transfer.txt", "not a row of numbers"),
    ("compliance_garbled.txt", "compliance/slow/compliance.txt", "1 columns, 2 expected"),
    ("settling_garbled.txt", "settling/fast/settling.txt", "not a finite number"),
])
def test_garbled_file(run, out, case, target, reason):
    shutil.copy(CASES / case, run / "spec" / target)
    failed(draw(run, out), out, target, reason)


def test_truncated_step(run, out):
    name = run / "spec" / "settling" / "slow" / "settling.txt"
    lines = name.read_text().splitlines(keepends=True)
    name.write_text("".join(lines[:3501]))
    failed(draw(run, out), out, "slow/settling.txt", "before 4e-05 s")


def test_draws(run, out):
    pytest.importorskip("matplotlib", reason="matplotlib is not installed, so nothing can be drawn")
    done = draw(run, out)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("read ") == 15
    assert str(run / "spec" / "staircase" / "typical_sample_10") in done.stdout
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        image = (out / name).read_bytes()
        assert image.startswith(b"\x89PNG")
        assert len(image) < 80_000
