import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure.linearity import linearity  # noqa: E402

# loaded by path, since the model folder beside the bench would take the name
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

UNIT = 100e-9


def straight(scale=1.0):
    return {code: code * UNIT * scale for code in range(256)}


@pytest.mark.parametrize("model_bow, transistor_bow", [(0.3, -0.1), (-0.1, 0.3), (0.05, 0.25)])
def test_inl_error_takes_each_worst(model_bow, transistor_bow):
    def bowed(bow):
        return {code: (code + bow * code * (255 - code) / 127.5**2) * UNIT for code in range(256)}
    model = linearity(bowed(model_bow))
    transistors = linearity(bowed(transistor_bow))
    expected = abs(abs(model_bow) - abs(transistor_bow)) * 127 * 128 / 127.5**2
    assert bench.inl_error(model, transistors) == pytest.approx(expected)
    assert bench.inl_error(transistors, model) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0.07, -0.04), (-0.04, 0.07), (-0.07, 0.04)])
def test_code_error_is_the_worst_code_either_way(first, second):
    model = straight()
    model[128] += first * UNIT
    model[127] += second * UNIT
    worst, code = bench.code_error(model, straight(), UNIT)
    assert worst == pytest.approx(0.07)
    assert code == (128 if abs(first) > abs(second) else 127)
    # the same either way round
    assert bench.code_error(straight(), model, UNIT) == (worst, code)


def test_code_error_hides_no_step_that_the_inl_agreement_passes():
    # the model reads +0.2 and -0.1 LSB either side of the carry where the transistors read +0.35 and -0.35
    model, transistors = straight(), straight()
    model[127] += 0.20 * UNIT
    model[128] -= 0.10 * UNIT
    transistors[127] += 0.35 * UNIT
    transistors[128] -= 0.35 * UNIT
    figures = bench.compare(model, transistors)
    assert figures["inl_error_lsb"] == pytest.approx(0.15, abs=0.01)
    assert figures["code_error_lsb"] == pytest.approx(0.25, abs=1e-9)
    assert figures["code_error_code"] == 128


def test_code_error_of_a_missing_code_fails():
    model = straight()
    del model[77]
    with pytest.raises(MeasureError, match="1 codes missing"):
        bench.code_error(model, straight(), UNIT)


@pytest.mark.parametrize("scale, dac_range", [(1.0, "ap"), (0.1, "lfp")])
def test_compare_reads_lsb_of_the_range(scale, dac_range):
    # a bow of 0.3 LSB of the range against a straight line, in each range's own current
    def bowed(bow):
        return {code: (code + bow * code * (255 - code) / 127.5**2) * UNIT * scale for code in range(256)}
    figures = bench.compare(bowed(0.3), bowed(0.0), dac_range)
    assert figures["inl_error_lsb"] == pytest.approx(0.3 * 127 * 128 / 127.5**2)
    assert figures["code_error_lsb"] == pytest.approx(0.3 * 127 * 128 / 127.5**2)
    assert figures["model_full_scale_ua"] == pytest.approx(25.5 * scale)


def test_compare_of_the_lfp_range_in_the_action_potential_lsb_fails():
    currents = straight(0.1)
    with pytest.raises(MeasureError, match="no current"):
        bench.compare(currents, currents, "ap")
    assert bench.compare(currents, currents, "lfp")["inl_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_staircase_runs_first_and_reads_the_pin_in_the_lfp_range():
    ap = bench.staircase_commands("tran 10n 1u", bench.blocks.RANGES["ap"])
    assert ap == ["tran 10n 1u", "wrdata transfer.txt i(vmeas)", "wrdata output.txt v(load)"]
    lfp = bench.staircase_commands("tran 10n 1u", bench.blocks.RANGES["lfp"])
    assert lfp[-1] == "print pin_staircase"
