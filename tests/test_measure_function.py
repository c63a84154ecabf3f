import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.function import function, main, reset_error  # noqa: E402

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


def reset_record(spike=0.0, at=25e-6, low=1e-9):
    times = [20e-6 + index * 0.1e-6 for index in range(101)]
    return [(time, low + (spike * LSB if abs(time - at) < 1e-12 else 0.0)) for time in times]


@pytest.mark.parametrize("spike", [0.8, -0.8])
def test_reset_error_is_the_worst_departure_from_code_0(spike):
    assert reset_error(reset_record(spike), 20e-6, 30e-6, 1e-9) == pytest.approx(0.8)


def test_reset_error_ignores_samples_after_the_first_write():
    assert reset_error(reset_record(3.0, at=30e-6), 20e-6, 30e-6, 1e-9) == pytest.approx(0, abs=1e-12)
    assert reset_error(reset_record(3.0, at=19.9e-6), 20e-6, 30e-6, 1e-9) == pytest.approx(0, abs=1e-12)


def test_reset_error_is_in_nominal_lsb_against_the_reading():
    assert reset_error(reset_record(), 20e-6, 30e-6, 1e-9 - 2 * LSB) == pytest.approx(2.0)


@pytest.mark.parametrize("start, end", [(30e-6, 30e-6), (29.5e-6, 30e-6), (40e-6, 50e-6)])
def test_reset_error_without_samples_fails(start, end):
    with pytest.raises(MeasureError):
        reset_error(reset_record(), start, end, 1e-9)


def written_record(tmp_path, reset_current):
    """A record of a reset window of code 0 from 20 to 30 us, then codes 1, 128 and 255, 10 us each."""
    windows = [(0, 20e-6, 30e-6), (1, 30e-6, 40e-6), (128, 40e-6, 50e-6), (255, 50e-6, 60e-6)]
    rows = []
    for index in range(401):
        time = 20e-6 + index * 0.1e-6
        code = next(code for code, start, end in windows if start <= time <= end)
        current = reset_current if code == 0 and 24e-6 <= time < 26e-6 else code * LSB
        rows.append(f"{time:.9g} {current:.9g}")
    record = tmp_path / "function.txt"
    record.write_text("\n".join(rows) + "\n")
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("code start_s end_s\n" + "".join(f"{code} {start} {end}\n" for code, start, end in windows))
    return record, schedule


def test_reset_check_joins_the_worst_error(tmp_path):
    record, schedule = written_record(tmp_path, 0.0)
    figures = main([str(record), "--schedule", str(schedule), "--reset-from", "20e-6"])
    assert figures["reset_error_lsb"] == pytest.approx(0, abs=1e-9)

    # a register that passes its pins through for a while before the first write
    record, schedule = written_record(tmp_path, 255 * LSB)
    figures = main([str(record), "--schedule", str(schedule), "--reset-from", "20e-6"])
    assert figures["reset_error_lsb"] == pytest.approx(255)
    assert figures["worst_error_lsb"] == pytest.approx(255)


def test_reset_check_needs_a_schedule(tmp_path):
    record, _ = written_record(tmp_path, 0.0)
    with pytest.raises(MeasureError):
        main([str(record), "--reset-from", "20e-6"])


def range_change_record(tmp_path, spike=0.0):
    """Reset in the action-potential range from 10 to 30 us, its full scale from 30 to 40 us, then the lfp range's
    codes 0, 1, 128 and 255 in windows of 10 us from 40 us, in LSB of 10 nA. A spike of the given size in that LSB
    sits at 20 us."""
    lfp_lsb = LSB / 10
    windows = [(0, 40e-6, 50e-6), (1, 50e-6, 60e-6), (128, 60e-6, 70e-6), (255, 70e-6, 80e-6)]
    rows = []
    for index in range(701):
        time = 10e-6 + index * 0.1e-6
        if time < 30e-6:
            current = spike * lfp_lsb if abs(time - 20e-6) < 1e-12 else 0.0
        elif time < 40e-6:
            current = 255 * LSB
        else:
            current = next(code for code, start, end in windows if start <= time <= end) * lfp_lsb
        rows.append(f"{time:.9g} {current:.9g}")
    record = tmp_path / "function.txt"
    record.write_text("\n".join(rows) + "\n")
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("code start_s end_s\n" + "".join(f"{code} {start} {end}\n" for code, start, end in windows))
    return [str(record), "--schedule", str(schedule), "--range", "lfp", "--reset-from", "15e-6"]


def test_reset_check_ends_at_the_given_write(tmp_path):
    figures = main(range_change_record(tmp_path) + ["--reset-to", "30e-6"])
    assert figures["reset_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["worst_error_lsb"] == pytest.approx(0, abs=1e-9)

    # by default the check runs on to the end of the first window, through the full scale
    assert main(range_change_record(tmp_path))["reset_error_lsb"] == pytest.approx(2550)


@pytest.mark.parametrize("spike", [0.8, -0.8])
def test_reset_spike_is_in_the_lsb_of_the_range(tmp_path, spike):
    figures = main(range_change_record(tmp_path, spike) + ["--reset-to", "30e-6"])
    assert figures["reset_error_lsb"] == pytest.approx(0.8)
    assert figures["worst_error_lsb"] == pytest.approx(0.8)


@pytest.mark.parametrize("reset_to", ["50.1e-6", "15e-6", "12e-6"])
def test_reset_check_past_the_first_window_or_empty_fails(tmp_path, reset_to):
    with pytest.raises(MeasureError):
        main(range_change_record(tmp_path) + ["--reset-to", reset_to])


def test_reset_to_needs_reset_from(tmp_path):
    arguments = range_change_record(tmp_path)[:-2]
    with pytest.raises(MeasureError):
        main(arguments + ["--reset-to", "30e-6"])
