import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.settling import settling  # noqa: E402

FULL = 25.5e-6
STEP = 1e-9


def record(levels, taus, steps, end, low=0.0):
    """First-order moves between levels, sampled every nanosecond."""
    rows = []
    for index in range(round(end / STEP) + 1):
        time = index * STEP
        current = low
        for level, tau, start in zip(levels, taus, steps):
            if time >= start:
                current = level + (current - level) * math.exp(-(time - start) / tau)
        rows.append([time, current])
    return rows


def expected(tau, move=FULL):
    return tau * math.log(move / 50e-9)


@pytest.mark.parametrize("tau", [100e-9, 300e-9])
def test_rising_step(tau):
    rows = record([FULL], [tau], [1e-6], 6e-6)
    assert settling(rows, [1e-6]) == pytest.approx(expected(tau), rel=0.02)


def test_falling_step():
    rows = record([0.0], [200e-9], [1e-6], 6e-6, low=FULL)
    assert settling(rows, [1e-6]) == pytest.approx(expected(200e-9), rel=0.02)


@pytest.mark.parametrize("taus", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_worst_of_both_directions(taus):
    rows = record([FULL, 0.0], taus, [1e-6, 5e-6], 9e-6)
    assert settling(rows, [1e-6, 5e-6]) == pytest.approx(expected(250e-9), rel=0.02)


def test_late_excursion_counts():
    rows = record([FULL], [100e-9], [1e-6], 6e-6)
    glitch = round(3.5e-6 / STEP)
    rows[glitch][1] += 80e-9
    assert settling(rows, [1e-6]) == pytest.approx(2.5e-6, abs=2e-9)


def test_small_step_is_no_current():
    rows = record([5e-6], [100e-9], [1e-6], 6e-6)
    with pytest.raises(MeasureError):
        settling(rows, [1e-6])


@pytest.mark.parametrize("steps", [[], [3e-6, 2e-6], [0.0], [6e-6], [7e-6]])
def test_bad_steps_fail(steps):
    rows = record([FULL], [100e-9], [1e-6], 6e-6)
    with pytest.raises(MeasureError):
        settling(rows, steps)


def test_sparse_interval_fails():
    rows = [[index * 1e-7, 0.0] for index in range(20)] + [[2e-6 + index * 1e-7, FULL] for index in range(9)]
    with pytest.raises(MeasureError):
        settling(rows, [2e-6])
    rows.append([2.9e-6, FULL])
    assert settling(rows, [2e-6]) == 0.0
