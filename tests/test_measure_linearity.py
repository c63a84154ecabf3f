import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.linearity import linearity, profile  # noqa: E402

LSB = 100e-9


def staircase(offset=0.0, gain=1.0):
    return {code: offset + gain * code * LSB for code in range(256)}


def test_ideal_staircase():
    figures = linearity(staircase())
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(25.5)


def test_offset_and_gain_use_the_endpoint_lsb():
    figures = linearity(staircase(offset=1e-6, gain=1.02))
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(1 + 1.02 * 25.5)


def test_one_high_code_gives_dnl_up_then_down():
    currents = staircase()
    currents[100] += 0.5 * LSB
    lsb, dnl, inl = profile(currents)
    assert lsb == pytest.approx(LSB)
    assert dnl[100] == pytest.approx(0.5)
    assert dnl[101] == pytest.approx(-0.5)
    assert dnl[99] == pytest.approx(0, abs=1e-9)
    assert inl[100] == pytest.approx(0.5)
    assert inl[101] == pytest.approx(0, abs=1e-9)
    figures = linearity(currents)
    assert figures["dnl_max_lsb"] == pytest.approx(0.5)
    assert figures["inl_max_lsb"] == pytest.approx(0.5)


def test_bowed_transfer():
    bow = 0.8
    currents = {code: (code + bow * code * (255 - code) / 127.5**2) * LSB for code in range(256)}
    figures = linearity(currents)
    assert figures["inl_max_lsb"] == pytest.approx(bow * 127 * 128 / 127.5**2)
    assert figures["dnl_max_lsb"] == pytest.approx(bow * 254 / 127.5**2)
    _, _, inl = profile(currents)
    assert inl[128] > 0


@pytest.mark.parametrize("first, last", [(-0.45, 0.3), (0.3, -0.45)])
def test_worst_is_found_in_either_order(first, last):
    currents = staircase()
    currents[40] += first * LSB
    currents[200] += last * LSB
    figures = linearity(currents)
    assert figures["dnl_max_lsb"] == pytest.approx(0.45)
    assert figures["inl_max_lsb"] == pytest.approx(0.45)


def test_row_order_does_not_matter():
    currents = staircase()
    currents[17] -= 0.2 * LSB
    codes = list(currents)
    random.Random(1).shuffle(codes)
    assert linearity({code: currents[code] for code in codes}) == linearity(currents)


def test_missing_code_fails():
    currents = staircase()
    del currents[77]
    with pytest.raises(MeasureError):
        linearity(currents)


@pytest.mark.parametrize("currents", [
    {code: 1e-6 + code * 40e-9 for code in range(256)},
    {code: (255 - code) * LSB for code in range(256)},
    {code: 0.0 for code in range(256)},
])
def test_no_current_fails(currents):
    with pytest.raises(MeasureError):
        linearity(currents)
