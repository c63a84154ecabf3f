import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EDGE = 1e-9

_spec = importlib.util.spec_from_file_location("gen_codes", ROOT / "benches" / "gen_codes.py")
gen_codes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_codes)

_SOURCE = re.compile(r"^v(pin\d|line\d+|lfppin|clkpin|rstpin) (\w+) 0 pwl\((.*)\)$")
_STEADY = re.compile(r"^v(lfppin) (\w+) 0 0$")
SETUP = 5e-9


def seconds(word):
    return float(word[:-1]) * 1e-6 if word.endswith("u") else float(word)


def sources(text):
    """{node: [(time, level)]} from the PWL sources, level 1 for {vdd}."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for line in joined.splitlines()[1:]:
        steady = _STEADY.match(line)
        if steady:
            assert steady[1] == steady[2]
            found[steady[1]] = [(0.0, 0)]
            continue
        match = _SOURCE.match(line)
        assert match, line
        assert match[1] == match[2]
        words = match[3].split()
        assert all(word in ("0", "{vdd}") for word in words[1::2])
        found[match[1]] = [(seconds(time), int(level == "{vdd}")) for time, level in zip(words[::2], words[1::2])]
    return found


def pins(text):
    """{pin: [(time, level)]} of the code pins."""
    found = {int(node[3:]): points for node, points in sources(text).items() if node.startswith("pin")}
    assert sorted(found) == list(range(8))
    return found


def level(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def code_at(sources, time):
    levels = [level(sources[pin], time) for pin in range(8)]
    assert all(min(value, abs(1 - value)) < 1e-6 for value in levels), levels
    return sum(round(value) << pin for pin, value in enumerate(levels))


@pytest.fixture(scope="module")
def function_text():
    return gen_codes.outputs()["function_codes.spice"]


@pytest.fixture(scope="module")
def function(function_text):
    return pins(function_text)


@pytest.mark.parametrize("code", [1, 8, 144, 240, 255])
def test_pins_hold_the_code_at_its_window_middle(function, code):
    window = next(window for window in gen_codes.function_schedule() if window[0] == code)
    assert code_at(function, (window[1] + window[2]) / 2) == code


def test_every_write_holds_its_code_from_the_setup_time_ahead_of_its_edge(function):
    windows = gen_codes.function_schedule()
    for code, start, end in windows[1:]:
        assert code_at(function, start - SETUP + 2 * EDGE) == code
        assert code_at(function, start + SETUP) == code
        assert code_at(function, end - SETUP) == code
    assert code_at(function, windows[-1][2]) == 255


def test_pins_are_low_until_the_reset_window_then_show_full_scale(function):
    reset_start, first_write = gen_codes.function_schedule()[0][1:]
    for time in (0.0, 10e-6, reset_start):
        assert code_at(function, time) == 0
    for time in (reset_start + 2 * EDGE, first_write - SETUP):
        assert code_at(function, time) == 255


def test_edges_take_1_ns(function):
    visited = [0, 255] + [code for code, _, _ in gen_codes.function_schedule()[1:]]
    changes = sum(bin(earlier ^ later).count("1") for earlier, later in zip(visited, visited[1:]))
    edges = 0
    for points in function.values():
        for (start, low), (stop, high) in zip(points, points[1:]):
            assert stop > start
            if low != high:
                edges += 1
                assert stop - start == pytest.approx(EDGE, abs=1e-15)
    assert edges == changes == 52


def test_one_clk_pulse_of_10_ns_at_each_write(function_text):
    points = sources(function_text)["clkpin"]
    rising = [start for (start, low), (stop, high) in zip(points, points[1:]) if high > low]
    falling = [start for (start, low), (stop, high) in zip(points, points[1:]) if high < low]
    writes = [start for _, start, _ in gen_codes.function_schedule()[1:]]
    assert rising == pytest.approx(writes, abs=1e-15)
    assert [fall - rise for rise, fall in zip(rising, falling)] == pytest.approx([10e-9] * len(writes), abs=1e-15)
    assert points[0] == (0.0, 0)


def test_reset_is_released_10_ns_ahead_of_the_first_write(function_text):
    first_write = gen_codes.function_schedule()[1][1]
    assert sources(function_text)["rstpin"] == [(0.0, 0), pytest.approx((first_write - 10e-9, 0)),
                                                 pytest.approx((first_write - 10e-9 + EDGE, 1))]


def test_sequence_covers_every_bit_and_segment():
    codes = [code for code, _, _ in gen_codes.function_schedule()]
    assert codes[:6] == [0, 1, 2, 4, 8, 16]
    assert codes[-1] == 255
    assert [code >> 4 for code in codes[5:-1]] == list(range(1, 16))


def test_windows_follow_one_another():
    windows = gen_codes.function_schedule()
    assert all(start < end for _, start, end in windows)
    assert all(earlier[2] == later[1] for earlier, later in zip(windows, windows[1:]))


@pytest.mark.parametrize("time, code", [(10e-6, 0), (19.99e-6, 0), (20e-6, 255), (29.99e-6, 255), (30e-6, 0),
                                        (35e-6, 0)])
def test_settling_steps(time, code):
    assert code_at(pins(gen_codes.outputs()["settling_codes.spice"]), time) == code


def test_power_writes_full_scale_then_holds_clears_and_sets_it():
    text = gen_codes.outputs()["power_codes.spice"]
    points = sources(text)["clkpin"]
    rising = [start for (start, low), (stop, high) in zip(points, points[1:]) if high > low]
    assert rising == pytest.approx([1e-6, 20e-6, 25e-6, 30e-6], abs=1e-15)
    for time, code in [(0.5e-6, 0), (10e-6, 255), (22e-6, 255), (27e-6, 0), (33e-6, 255)]:
        assert code_at(pins(text), time) == code


def test_a_written_schedule_needs_a_write():
    with pytest.raises(ValueError):
        gen_codes.writes([(0, 0.0, 1e-6)])


@pytest.mark.parametrize("name", ["function_codes.spice", "function_schedule.txt", "settling_codes.spice", "power_codes.spice",
                                  "linearity_codes.spice", "linearity_schedule.txt", "lfp_function_codes.spice",
                                  "lfp_function_schedule.txt", "lfp_settling_codes.spice", "lfp_power_codes.spice"])
def test_committed_outputs_match_the_generator(name):
    text = (ROOT / "benches" / name).read_text()
    assert text == gen_codes.outputs()[name]
    assert "generated by benches/gen_codes.py" in text.splitlines()[0]


def test_schedule_table_reads_back():
    rows = [line.split() for line in (ROOT / "benches" / "function_schedule.txt").read_text().splitlines()[2:]]
    assert [(int(code), float(start), float(end)) for code, start, end in rows] == \
        [(code, pytest.approx(start), pytest.approx(end)) for code, start, end in gen_codes.function_schedule()]


def on_lines(text):
    """{line: [(time, level)]} of the on-line sources."""
    found = {int(node[4:]): points for node, points in sources(text).items() if node.startswith("line")}
    assert sorted(found) == list(range(19))
    return found


def lines_at(sources, time):
    levels = [level(sources[line], time) for line in range(19)]
    assert all(min(value, abs(1 - value)) < 1e-6 for value in levels), levels
    return [round(value) for value in levels]


def decoded(code):
    """The decoder's on lines for a code, from its definition: four binary bits, then fifteen thermometer segments."""
    return [code >> bit & 1 for bit in range(4)] + [int(code // 16 > segment) for segment in range(15)]


@pytest.mark.parametrize("code, expected", [
    (0, []), (1, [0]), (8, [3]), (15, [0, 1, 2, 3]), (16, [4]), (17, [0, 4]), (47, [0, 1, 2, 3, 4, 5]),
    (48, [4, 5, 6]), (240, list(range(4, 19))), (255, list(range(19)))])
def test_line_levels_of_known_codes(code, expected):
    assert [line for line in range(19) if gen_codes.line_level(code, line)] == expected


@pytest.mark.parametrize("code, line", [(-1, 0), (256, 0), (0, 19), (0, -1)])
def test_line_level_outside_the_dac_fails(code, line):
    with pytest.raises(ValueError):
        gen_codes.line_level(code, line)


@pytest.fixture(scope="module")
def linearity():
    schedule = gen_codes.linearity_schedule()
    return schedule, on_lines(gen_codes.lines(schedule, edge=gen_codes.LINEARITY_EDGE))


def test_linearity_visits_every_code_once_in_order(linearity):
    schedule, _ = linearity
    assert [code for code, _, _ in schedule] == list(range(256))
    assert all(earlier[2] == later[1] for earlier, later in zip(schedule, schedule[1:]))


def test_linearity_lines_hold_each_code_up_to_its_window_end(linearity):
    schedule, sources = linearity
    assert lines_at(sources, 0.0) == decoded(0)
    for code, start, end in schedule[1:]:
        assert lines_at(sources, start) == decoded(code - 1)
        assert lines_at(sources, start + 2 * gen_codes.LINEARITY_EDGE) == decoded(code)
        assert lines_at(sources, end) == decoded(code)


def test_linearity_holds_every_code_20_us(linearity):
    schedule, _ = linearity
    assert schedule[0][2] == pytest.approx(2e-6)
    for _, start, end in schedule[1:]:
        assert end - start == pytest.approx(20e-6)
    assert schedule[-1][2] == pytest.approx(5102e-6)


def test_linearity_edges_take_10_ns(linearity):
    _, sources = linearity
    edges = 0
    for points in sources.values():
        for (start, low), (stop, high) in zip(points, points[1:]):
            if low != high:
                edges += 1
                assert stop - start == pytest.approx(10e-9, abs=1e-15)
    # the four bits toggle 255, 127, 63 and 31 times, and each segment rises once
    assert edges == 255 + 127 + 63 + 31 + 15


# the lfp pin

@pytest.mark.parametrize("name", ["function_codes.spice", "settling_codes.spice", "power_codes.spice"])
def test_action_potential_benches_hold_lfp_low(name):
    assert sources(gen_codes.outputs()[name])["lfppin"] == [(0.0, 0)]


def with_pins(text):
    """The code pins by number beside the other sources by node."""
    return {**sources(text), **pins(text)}


@pytest.fixture(scope="module")
def lfp_function():
    return with_pins(gen_codes.outputs()["lfp_function_codes.spice"])


def test_lfp_function_writes_full_scale_then_changes_range_with_code_0(lfp_function):
    reset, first, change = gen_codes.LFP_FUNCTION_PRESET
    lfp = lfp_function["lfppin"]
    assert level(lfp, first + SETUP) == 0
    assert code_at(lfp_function, first + SETUP) == 255
    assert level(lfp, change - SETUP - EDGE / 2) == 0
    assert level(lfp, change - SETUP + 2 * EDGE) == 1
    assert code_at(lfp_function, change + SETUP) == 0
    assert lfp[-1] == (pytest.approx(change - SETUP + EDGE), 1)


def test_lfp_function_reads_every_bit_and_segment_in_the_range(lfp_function):
    windows = gen_codes.lfp_function_windows()
    read = [window for window in windows if window[4]]
    assert [code for code, *_ in read] == [0, *gen_codes.FUNCTION_CODES]
    assert all(window[3] == 1 for window in read)
    assert [window[3] for window in windows if not window[4]] == [0, 0]
    assert read[0][2] - read[0][1] == pytest.approx(60e-6)
    for code, start, end, _, _ in read[1:]:
        assert code_at(lfp_function, (start + end) / 2) == code


def test_lfp_function_schedule_lists_only_the_read_windows():
    rows = [line.split() for line in (ROOT / "benches" / "lfp_function_schedule.txt").read_text().splitlines()[2:]]
    read = [(code, start, end) for code, start, end, _, chosen in gen_codes.lfp_function_windows() if chosen]
    assert [(int(code), float(start), float(end)) for code, start, end in rows] == \
        [(code, pytest.approx(start), pytest.approx(end)) for code, start, end in read]


@pytest.mark.parametrize("time, code, lfp", [(0.5e-6, 0, 0), (30e-6, 0, 1), (70e-6, 255, 1), (90e-6, 0, 1)])
def test_lfp_settling_steps_in_the_range(time, code, lfp):
    found = with_pins(gen_codes.outputs()["lfp_settling_codes.spice"])
    assert code_at(found, time) == code
    assert level(found["lfppin"], time) == lfp


def test_lfp_power_writes_full_scale_in_the_range_once():
    found = with_pins(gen_codes.outputs()["lfp_power_codes.spice"])
    rising = [start for (start, low), (stop, high) in zip(found["clkpin"], found["clkpin"][1:]) if high > low]
    assert rising == pytest.approx([1e-6], abs=1e-15)
    assert code_at(found, 50e-6) == 255
    assert level(found["lfppin"], 50e-6) == 1


@pytest.mark.parametrize("ranges", [[0], [0, 1, 1], [0, 2], [0, -1]])
def test_bad_ranges_are_refused(ranges):
    with pytest.raises(ValueError):
        gen_codes.writes([(0, 0.0, 1e-6), (255, 1e-6, 2e-6)], ranges=ranges)
