import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.compliance import compliance  # noqa: E402

LSB = 100e-9
VOLTAGES = [step / 100 for step in range(0, 121, 2)]


def sweep(current):
    return [[voltage, current(voltage)] for voltage in VOLTAGES]


def test_flat_output():
    assert compliance(sweep(lambda v: 25.5e-6))["full_scale_change_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("slope", [0.75, -0.75])
def test_only_the_window_counts(slope):
    # outside 0.2 to 0.6 V the source collapses, which must not count
    def current(voltage):
        if voltage < 0.2 - 1e-9 or voltage > 0.6 + 1e-9:
            return 5e-6
        return 25.5e-6 + slope * (voltage - 0.2) * LSB
    assert compliance(sweep(current))["full_scale_change_lsb"] == pytest.approx(0.3)


@pytest.mark.parametrize("dips", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_in_either_order(dips):
    first, second = dips
    def current(voltage):
        return 25.5e-6 - (0.8 * LSB if abs(voltage - first) < 1e-9 else 0) - (0.2 * LSB if abs(voltage - second) < 1e-9 else 0)
    assert compliance(sweep(current))["full_scale_change_lsb"] == pytest.approx(0.8)


def test_edges_within_tolerance_count():
    rows = [[0.2 - 5e-7, 25.5e-6], [0.4, 25.55e-6], [0.6 + 5e-7, 25.6e-6]]
    assert compliance(rows)["full_scale_change_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("low, high", [(0.25, 0.6), (0.2, 0.55)])
def test_short_span_fails(low, high):
    rows = [[low, 25.5e-6], [0.4, 25.5e-6], [high, 25.5e-6]]
    with pytest.raises(MeasureError):
        compliance(rows)


@pytest.mark.parametrize("level", [10e-6, -25.5e-6, 0.0])
def test_no_current_fails(level):
    with pytest.raises(MeasureError):
        compliance(sweep(lambda v: level))
