import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.function import function  # noqa: E402

LSB = 100e-9
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 192, 255)


def sequence(gain=1.0, offset=0.0, errors=None):
    errors = errors or {}
    return {code: offset + gain * code * LSB + errors.get(code, 0.0) * LSB for code in CODES}


def test_ideal_sequence():
    figures = function(sequence())
    assert figures["worst_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(25.5)


def test_gain_and_offset_follow_the_endpoint_line():
    figures = function(sequence(gain=0.97, offset=2e-7))
    assert figures["worst_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(0.2 + 0.97 * 25.5)


def test_error_is_in_nominal_lsb():
    figures = function(sequence(gain=2.0, errors={128: 1.0}))
    assert figures["worst_error_lsb"] == pytest.approx(1.0)
    assert figures["full_scale_ua"] == pytest.approx(51.0)


@pytest.mark.parametrize("errors", [{64: 0.3, 192: -0.7}, {64: -0.7, 192: 0.3}])
def test_worst_is_a_magnitude_in_either_order(errors):
    assert function(sequence(errors=errors))["worst_error_lsb"] == pytest.approx(0.7)


@pytest.mark.parametrize("drop", [0, 255])
def test_missing_end_fails(drop):
    currents = sequence()
    del currents[drop]
    with pytest.raises(MeasureError):
        function(currents)


def test_two_codes_are_too_few():
    with pytest.raises(MeasureError):
        function({0: 0.0, 255: 25.5e-6})


def test_no_current_fails():
    with pytest.raises(MeasureError):
        function(sequence(gain=0.4))
