import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure import sequence  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequence"
LSB = 100e-9
STEP = 5e-9

# the windows of cases/sequence/schedule.txt, with levels that differ by other than a factor of 2
WINDOWS = [(0, 1e-6, 2e-6), (1, 2e-6, 3e-6), (64, 3e-6, 4e-6), (128, 4e-6, 5e-6), (255, 5e-6, 6e-6)]
LEVELS = {0: 3e-9, 1: 107e-9, 64: 6.45e-6, 128: 12.83e-6, 255: 25.59e-6}


def record(levels=LEVELS, windows=WINDOWS, end=6e-6, step=STEP):
    """Each code moves just after its window starts, glitches, and holds its own level over the last 15 %."""
    rows = []
    for index in range(round(end / step) + 1):
        time = index * step
        current = 0.0
        for code, start, stop in windows:
            if time > start:
                if time < start + 50e-9:
                    current = -30e-6
                elif time < stop - 0.15 * (stop - start):
                    current = 2 * levels[code] + 1e-6
                else:
                    current = levels[code]
        rows.append([time, current])
    return rows


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def run(*args):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "measure.function", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_schedule_file_is_read_past_its_comment():
    assert sequence.schedule(CASES / "schedule.txt") == WINDOWS


def test_each_window_gives_its_own_level():
    found = sequence.readings(record(), WINDOWS)
    assert [code for code, _ in found] == [0, 1, 64, 128, 255]
    for code, current in found:
        assert current == pytest.approx(LEVELS[code], rel=1e-12)


def test_only_the_last_tenth_is_averaged():
    rows = [[5e-9 + index * 1e-8, 0.0] for index in range(201)]
    for row in rows:
        if row[0] > 1.9e-6:
            row[1] = 2e-6 if row[0] < 1.95e-6 else 4e-6
    rows[189][1] = 1.0
    rows[200][1] = 1.0
    assert sequence.readings(rows, [(255, 1e-6, 2e-6)]) == [[255, pytest.approx(3e-6)]]


def test_windows_need_not_start_with_the_record():
    windows = WINDOWS[2:4]
    found = sequence.readings(record(), windows)
    assert found == [[64, pytest.approx(LEVELS[64])], [128, pytest.approx(LEVELS[128])]]


def test_sparse_tail_fails():
    rows = [[index * 1e-7, 0.0] for index in range(19)]
    rows += [[1.905e-6 + index * 1e-8, 1e-6] for index in range(9)]
    rows.append([2.05e-6, 0.0])
    with pytest.raises(MeasureError):
        sequence.readings(rows, [(0, 1e-6, 2e-6)])
    rows.insert(-1, [1.995e-6, 1e-6])
    assert sequence.readings(rows, [(0, 1e-6, 2e-6)]) == [[0, pytest.approx(1e-6)]]


@pytest.mark.parametrize("windows", [
    [(1, 2e-6, 3e-6), (0, 1e-6, 2e-6)],
    [(0, 1e-6, 2.5e-6), (1, 2e-6, 3e-6)],
    [(0, 2e-6, 1e-6)],
    [(0, 2e-6, 2e-6)],
    [(0, -1e-6, 1e-6)],
    [(0, 5e-6, 7e-6)],
    [(0, 1e-6, 6.01e-6)],
    [],
])
def test_bad_windows_fail(windows):
    with pytest.raises(MeasureError):
        sequence.readings(record(), windows)


def test_time_going_backwards_fails():
    rows = record()
    rows[300], rows[301] = rows[301], rows[300]
    with pytest.raises(MeasureError):
        sequence.readings(rows, WINDOWS)


@pytest.mark.parametrize("case", ["garbled.txt", "two_columns.txt", "fractional_code.txt", "header_only.txt", "none.txt"])
def test_bad_schedule_fails(case):
    with pytest.raises(MeasureError):
        sequence.schedule(CASES / case)


def test_function_reads_a_record_through_its_schedule(tmp_path):
    done = run("--schedule", CASES / "schedule.txt", write(tmp_path / "function.txt", record()))
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    slope = (LEVELS[255] - LEVELS[0]) / 255
    worst = max(abs(LEVELS[code] - LEVELS[0] - code * slope) for code in LEVELS) / LSB
    assert float(found["worst_error_lsb"]) == pytest.approx(worst, rel=1e-6)
    assert float(found["full_scale_ua"]) == pytest.approx(25.59, rel=1e-9)


def test_function_schedule_error_is_a_magnitude(tmp_path):
    levels = {code: code * LSB for code in LEVELS}
    levels[64] -= 0.3 * LSB
    done = run("--schedule", CASES / "schedule.txt", write(tmp_path / "function.txt", record(levels)))
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["worst_error_lsb"]) == pytest.approx(0.3)
    assert float(found["full_scale_ua"]) == pytest.approx(25.5)


@pytest.mark.parametrize("case", ["garbled.txt", "none.txt", "header_only.txt"])
def test_function_refuses_a_bad_schedule(case, tmp_path):
    done = run("--schedule", CASES / case, write(tmp_path / "function.txt", record()))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()


def test_function_refuses_a_short_record(tmp_path):
    rows = [row for row in record() if row[0] <= 5.5e-6]
    done = run("--schedule", CASES / "schedule.txt", write(tmp_path / "function.txt", rows))
    assert done.returncode == 1
    assert done.stdout == ""


def test_function_finds_no_current(tmp_path):
    levels = {code: current * 0.3 for code, current in LEVELS.items()}
    done = run("--schedule", CASES / "schedule.txt", write(tmp_path / "function.txt", record(levels)))
    assert done.returncode == 1
    assert done.stdout == ""


def staircase_record(levels, windows, step=0.1e-6):
    """Samples every step inside each window plus one exactly at its end; the level moves 20 ns after the
    window starts, after a glitch."""
    rows = [[windows[0][1], levels[windows[0][0]]]]
    for code, start, end in windows:
        time = start + step / 2
        while time < end:
            rows.append([time, -30e-6 if time < start + 20e-9 else levels[code]])
            time += step
        rows.append([end, levels[code]])
    return rows


def test_ends_reads_each_window_at_its_end():
    found = sequence.ends(staircase_record(LEVELS, WINDOWS), WINDOWS)
    assert found == [[code, pytest.approx(LEVELS[code], rel=1e-12)] for code, _, _ in WINDOWS]


def test_ends_takes_the_end_sample_not_an_earlier_one():
    rows = staircase_record(LEVELS, WINDOWS)
    rows[-2][1] = 2 * LEVELS[255]
    rows[-1][1] = 0.5 * LEVELS[255]
    assert sequence.ends(rows, WINDOWS)[-1] == [255, pytest.approx(0.5 * LEVELS[255])]


def test_ends_needs_a_sample_at_the_window_end():
    rows = [row for row in staircase_record(LEVELS, WINDOWS) if row[0] != 4e-6]
    with pytest.raises(MeasureError, match="no sample at its end"):
        sequence.ends(rows, WINDOWS)


def test_ends_needs_samples_inside_the_window():
    rows = [row for row in staircase_record(LEVELS, WINDOWS) if not 3e-6 < row[0] < 4e-6]
    with pytest.raises(MeasureError):
        sequence.ends(rows, WINDOWS)


@pytest.mark.parametrize("windows", [
    [(1, 2e-6, 3e-6), (0, 1e-6, 2e-6)],
    [(0, 1e-6, 2e-6), (0, 2e-6, 2e-6)],
    [(0, 1e-6, 6.01e-6)],
    [],
])
def test_ends_refuses_bad_windows(windows):
    with pytest.raises(MeasureError):
        sequence.ends(staircase_record(LEVELS, WINDOWS), windows)


def linearity_run(*args):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "measure.linearity", *map(str, args)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_linearity_reads_a_staircase_through_its_schedule(tmp_path):
    windows = [(code, 1e-6 + code * 1e-6, 2e-6 + code * 1e-6) for code in range(256)]
    levels = {code: 1e-9 + code * 101e-9 for code in range(256)}
    levels[100] += 0.3 * 101e-9
    (tmp_path / "schedule.txt").write_text("code start_s end_s\n" + "".join(f"{c} {s:.9g} {e:.9g}\n" for c, s, e in windows))
    done = linearity_run("--schedule", tmp_path / "schedule.txt",
                         write(tmp_path / "transfer.txt", staircase_record(levels, windows, step=0.25e-6)))
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert found["dnl_max_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert found["inl_max_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert found["full_scale_ua"] == pytest.approx(25.756, rel=1e-6)


def test_linearity_refuses_a_schedule_missing_codes(tmp_path):
    windows = [(code, 1e-6 + code * 1e-6, 2e-6 + code * 1e-6) for code in range(255)]
    levels = {code: code * LSB for code in range(256)}
    (tmp_path / "schedule.txt").write_text("code start_s end_s\n" + "".join(f"{c} {s:.9g} {e:.9g}\n" for c, s, e in windows))
    done = linearity_run("--schedule", tmp_path / "schedule.txt",
                         write(tmp_path / "transfer.txt", staircase_record(levels, windows)))
    assert done.returncode == 1
    assert done.stdout == ""
