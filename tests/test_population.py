import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "population"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import population  # noqa: E402
from measure import MeasureError  # noqa: E402


def case_samples():
    return [population.read_parameters(path) for path in population.find_runs(CASES / "runs")]


def test_known_unit_spread():
    # sample 1: two segments 1.6 % apart either way, sample 2: bit 0 up 2 %, bit 1 down 1 %, sums unchanged
    spread, unit = population.unit_spread(case_samples())
    squares = 16 * 2 * 0.016**2 + 1 * 0.02**2 + 2 * 0.01**2
    assert spread == pytest.approx(math.sqrt(squares / (2 * 18)), rel=1e-9)
    assert spread == pytest.approx(0.0156276, rel=1e-5)
    assert unit == pytest.approx(100e-9, rel=1e-12)


def test_drawn_population_returns_its_spread():
    rest = {"vref": 0.4, "zero_current": 1e-11, "unit_conductance": -5e-12}
    drawn = population.draw(0.015, 100e-9, rest, 2000, seed=3)
    spread, unit = population.unit_spread(drawn)
    assert spread == pytest.approx(0.015, rel=0.05)
    assert unit == pytest.approx(100e-9, rel=1e-3)
    segments = [sample["line10"] for sample in drawn]
    mean = sum(segments) / len(segments)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in segments) / (len(segments) - 1))
    assert mean == pytest.approx(1.6e-6, rel=1e-3)
    # sixteen units, so a quarter of one unit's relative spread
    assert sigma / mean == pytest.approx(0.015 / 4, rel=0.1)
    assert drawn[0]["unit_conductance"] == -5e-12
    assert population.draw(0.015, 100e-9, rest, 5, seed=3) == drawn[:5]


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError, match="at least 2"):
        population.unit_spread(case_samples()[:1])


@pytest.mark.parametrize("case, message", [("missing_line7.params", "no line7"),
                                           ("not_a_number.params", "not a finite number"),
                                           ("twice.params", "given twice"),
                                           ("absent.params", "cannot be read")])
def test_bad_parameter_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        population.read_parameters(CASES / case)


def test_yield_counting():
    figures = [{"dnl_max_lsb": dnl, "inl_max_lsb": inl}
               for dnl, inl in [(0.2, 0.3), (0.6, 0.45), (0.61, 0.5), (0.1, 1.2), (0.3, 0.7)]]
    rows = {name: (limit, passed, count, worst) for name, limit, passed, count, worst in population.yields(figures)}
    # a figure exactly at its limit passes
    assert rows["dnl"] == (0.6, 4, 5, 0.61)
    assert rows["inl"] == (1.0, 4, 5, 1.2)
    assert rows["inl_stretch"] == (0.5, 3, 5, 1.2)
    reversed_rows = population.yields(figures[::-1])
    assert [row[2:] for row in reversed_rows] == [row[2:] for row in population.yields(figures)]
    text = population.yield_table(population.yields(figures))
    assert "| dnl | 0.6 | 4 | 5 | 80.00 | 0.6100 |" in text
    assert "| inl_stretch | 0.5 | 3 | 5 | 60.00 | 1.2000 |" in text


def test_yield_of_no_samples_or_a_nan_fails():
    with pytest.raises(MeasureError, match="no samples"):
        population.yields([])
    with pytest.raises(MeasureError, match="not a finite"):
        population.yields([{"dnl_max_lsb": math.nan, "inl_max_lsb": 0.1}])


def test_transfers_must_be_complete(tmp_path):
    path = tmp_path / "transfer.txt"
    row = " ".join(f"{code * 1e-7:.6e}" for code in range(256))
    path.write_text(f"0 {row}\n1 {row}\n")
    assert population.read_transfers(path, 2)[1][255] == pytest.approx(255e-7)
    with pytest.raises(MeasureError, match="2 samples, 3 expected"):
        population.read_transfers(path, 3)
    path.write_text(f"0 {row}\n1 {row.replace('e-05', 'x-05', 1)}\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        population.read_transfers(path, 2)
    path.write_text(f"0 {row}\n2 {row}\n")
    with pytest.raises(MeasureError, match="not sample 1"):
        population.read_transfers(path, 2)


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no idac_model.params"):
        population.find_runs(tmp_path)


def test_population_bench_reloads_every_sample(icarus):
    files = population.find_runs(CASES / "runs")
    samples = [population.read_parameters(path) for path in files]
    voltages = {code: 0.4 for code in range(256)}
    transfers = population.run_population(icarus, files[::-1] + files, voltages)
    assert len(transfers) == 4
    for transfer, sample in zip(transfers, samples[::-1] + samples):
        assert transfer[0] == pytest.approx(sample["zero_current"], rel=1e-9)
        assert transfer[16] == pytest.approx(sample["zero_current"] + sample["line4"], rel=1e-9)
        assert transfer[255] == pytest.approx(sample["zero_current"] + sum(sample[f"line{line}"] for line in range(19)),
                                              rel=1e-9)


def test_population_command(icarus):
    done = subprocess.run([sys.executable, "model/population.py", "--runs", str(CASES / "runs"), "--draws", "20",
                           "--seed", "1", "--out", str(icarus)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "unit sigma(I)/I: 1.563 %" in done.stdout
    assert "| dnl | 0.6 | 20 | 20 | 100.00 |" in done.stdout
    assert (icarus / "yield.md").read_text() in done.stdout
    assert len(list((icarus / "draws").iterdir())) == 20


def test_population_command_with_no_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, "model/population.py", "--runs", str(tmp_path), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no idac_model.params" in done.stderr
    assert "Yield" not in done.stdout
