import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "wide_metal_check.py"
LUB_CHECK = ROOT / "layout" / "lub_check.py"
PLANTED = ROOT / "tests" / "cases" / "wide_metal" / "planted.py"

RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

NUMBER = r"(-?[0-9.]+)"
WORST = re.compile(rf"^(\w+): (\S+) worst space {NUMBER} um, run {NUMBER} um "
                   rf"at \({NUMBER}, {NUMBER}\), limit {NUMBER} um, (pass|fail)$")
VIOLATION = re.compile(rf"^(\w+): (\S+) violation space {NUMBER} um, run {NUMBER} um "
                       rf"at \({NUMBER}, {NUMBER}\), limit {NUMBER} um$")
CLEAR = re.compile(r"^(\w+): (\S+) no space under [0-9.]+ um beside a line wider than .*, pass$")
NO_WIDE = re.compile(r"^(\w+): (\S+) no line wider than [0-9.]+ um, nothing to judge$")


@pytest.fixture(scope="module")
def planted(tmp_path_factory, klayout_python):
    python = klayout_python
    folder = tmp_path_factory.mktemp("wide_metal")
    subprocess.run([python, str(PLANTED), str(folder)], check=True, timeout=120)
    return python, folder


def run(planted, *names, options=()):
    python, folder = planted
    return subprocess.run([python, str(CHECK), *options, *(str(folder / name) for name in names)],
                          capture_output=True, text=True, timeout=300)


def parse(stdout):
    # per rule: the summary and the list of violations
    summary, violations = {}, {}
    for line in stdout.splitlines():
        if match := WORST.match(line):
            space, run_length, x, y, limit = map(float, match.group(3, 4, 5, 6, 7))
            summary[match.group(2)] = ("worst", space, run_length, (x, y), match.group(8))
        elif match := VIOLATION.match(line):
            space, run_length, x, y = map(float, match.group(3, 4, 5, 6))
            violations.setdefault(match.group(2), []).append((space, run_length, (x, y)))
        elif match := CLEAR.match(line):
            summary[match.group(2)] = ("clear",)
        elif match := NO_WIDE.match(line):
            summary[match.group(2)] = ("no wide",)
        else:
            pytest.fail(f"unexpected line: {line}")
    return summary, violations


# worked out from the planted geometry: per rule either "clear" (a wide line, no space
# under the search window over a long enough run) or the worst (space, run, violations);
# every rule not listed has no wide line
CASES = {
    "m2_space_235": {"M2.e": (0.235, 2.0, 1)},
    "m2_space_240": {"M2.e": (0.24, 2.0, 0)},
    "m3_space_235": {"M3.e": (0.235, 2.0, 1)},
    "m4_space_235": {"M4.e": (0.235, 2.0, 1)},
    "m5_space_235": {"M5.e": (0.235, 2.0, 1)},
    "m5_space_240": {"M5.e": (0.24, 2.0, 0)},
    "m2_width_390": {},
    "m2_width_395": {"M2.e": (0.235, 2.0, 1)},
    "m2_run_1000": {"M2.e": "clear"},
    "m2_run_1005": {"M2.e": (0.235, 1.005, 1)},
    "m2_wide_space_595": {"M2.e": "clear", "M2.f": (0.595, 12.0, 1)},
    "m2_wide_space_600": {"M2.e": "clear", "M2.f": (0.6, 12.0, 0)},
    "m2_wide_width_10000": {"M2.e": "clear"},
    "m2_wide_width_10005": {"M2.e": "clear", "M2.f": (0.5, 12.0, 1)},
    "m2_wide_run_10000": {"M2.e": "clear", "M2.f": "clear"},
    "m2_wide_run_10005": {"M2.e": "clear", "M2.f": (0.5, 10.005, 1)},
    "m2_wide_short_run": {"M2.e": "clear", "M2.f": "clear"},
    "m2_long_narrow": {"M2.e": "clear"},
    "m2_split_strips": {"M2.e": (0.235, 3.0, 1)},
    "m2_split_plane": {"M2.e": "clear", "M2.f": (0.5, 11.0, 1)},
    "m2_overlapping_plane": {"M2.e": "clear", "M2.f": (0.5, 11.0, 1)},
    "m2_finger_300": {"M2.e": "clear"},
    "m2_finger_400": {"M2.e": (0.235, 3.0, 1)},
    "m2_offset_1000": {"M2.e": "clear"},
    "m2_offset_1005": {"M2.e": (0.235, 1.005, 1)},
    "m2_partly_wide_1000": {"M2.e": "clear"},
    "m2_partly_wide_1005": {"M2.e": (0.235, 1.005, 1)},
    "m2_notch_235": {"M2.e": (0.235, 3.0, 1)},
    "m2_notch_240": {"M2.e": (0.24, 3.0, 0)},
    "m2_folded_arm": {"M2.e": (0.235, 4.7, 1)},
    "m2_tee_235": {"M2.e": (0.235, 3.765, 1)},
    "m2_tee_240": {"M2.e": (0.24, 3.765, 0)},
    "m2_corners": {"M2.e": "clear"},
    "m2_near_first": {"M2.e": (0.25, 3.0, 0)},
    "m2_near_last": {"M2.e": (0.25, 3.0, 0)},
    "m2_two_violations": {"M2.e": (0.2, 3.0, 2)},
    "other_layers": {"M2.e": "clear"},
    "channel_strips": {"M3.e": (0.25, 9.9, 0)},
    "channel_planes": {"M3.e": (0.25, 9.9, 0), "M3.f": (0.8, 32.0, 0)},
    "channel_planes_10005": {"M3.e": (0.25, 10.005, 0), "M3.f": (0.25, 10.005, 2)},
    "m1_space_215": {"M1.e": (0.215, 2.0, 1)},
    "m1_space_220": {"M1.e": (0.22, 2.0, 0)},
    "m1_width_300": {},
    "m1_width_305": {"M1.e": (0.215, 2.0, 1)},
    "m1_run_1000": {"M1.e": "clear"},
    "m1_run_1005": {"M1.e": (0.215, 1.005, 1)},
    "m1_wide_space_595": {"M1.e": "clear", "M1.f": (0.595, 12.0, 1)},
    "m1_wide_space_600": {"M1.e": "clear", "M1.f": (0.6, 12.0, 0)},
    "tm2_space_4995": {"TM2.bR": (4.995, 60.0, 1)},
    "tm2_space_5000": {"TM2.bR": (5.0, 60.0, 0)},
    "tm2_width_5000": {},
    "tm2_width_5005": {"TM2.bR": (4.995, 60.0, 1)},
    "tm2_run_50000": {"TM2.bR": "clear"},
    "tm2_run_50005": {"TM2.bR": (4.995, 50.005, 1)},
    "hierarchy": {"M2.e": (0.235, 3.0, 1)},
}


@pytest.mark.parametrize("case", CASES)
def test_case(planted, case):
    expected = CASES[case]
    done = run(planted, f"{case}.gds")
    failing = any(isinstance(answer, tuple) and answer[2] for answer in expected.values())
    assert done.returncode == (1 if failing else 0), done.stdout + done.stderr
    assert done.stderr == ""
    assert all(line.startswith(f"{case}: ") for line in done.stdout.splitlines())

    summary, violations = parse(done.stdout)
    assert list(summary) == RULES
    for rule in RULES:
        answer = expected.get(rule)
        if answer is None:
            assert summary[rule] == ("no wide",), rule
            assert rule not in violations, rule
        elif answer == "clear":
            assert summary[rule] == ("clear",), rule
            assert rule not in violations, rule
        else:
            space, run_length, count = answer
            kind, found_space, found_run, place, verdict = summary[rule]
            assert found_space == pytest.approx(space, abs=1e-4), rule
            assert found_run == pytest.approx(run_length, abs=1e-4), rule
            assert verdict == ("fail" if count else "pass"), rule
            assert len(violations.get(rule, [])) == count, rule


@pytest.mark.parametrize("case, rule, places", [
    ("m2_space_235", "M2.e", [(3.0, 1.1175)]),
    ("m2_offset_1005", "M2.e", [(0.5025, 1.1175)]),
    ("m2_partly_wide_1005", "M2.e", [(3.4975, -0.1175)]),
    ("m2_notch_235", "M2.e", [(2.1175, 3.5)]),
    ("m2_tee_235", "M2.e", [(2.8825, 1.1175)]),
    ("m2_two_violations", "M2.e", [(2.5, 1.1), (13.0, -0.115)]),
    ("channel_planes_10005", "M3.f", [(26.0025, 12.125), (26.0025, 12.675)]),
    ("tm2_run_50005", "TM2.bR", [(27.0025, 8.4975)]),
])
def test_violation_places(planted, case, rule, places):
    summary, violations = parse(run(planted, f"{case}.gds").stdout)
    found = sorted(place for space, run_length, place in violations[rule])
    assert len(found) == len(places)
    for (x, y), (expected_x, expected_y) in zip(found, sorted(places)):
        assert x == pytest.approx(expected_x, abs=0.002) and y == pytest.approx(expected_y, abs=0.002)


def test_worst_in_either_order(planted):
    # the nearer neighbour is drawn first and left in one case, last and right in the other
    first = parse(run(planted, "m2_near_first.gds").stdout)[0]["M2.e"]
    last = parse(run(planted, "m2_near_last.gds").stdout)[0]["M2.e"]
    assert first[3] == pytest.approx((2.5, 1.125), abs=0.002)
    assert last[3] == pytest.approx((13.5, 1.125), abs=0.002)


def test_two_top_cells(planted):
    done = run(planted, "two_tops.gds")
    assert done.returncode == 1, done.stdout + done.stderr
    cells = {line.split(":")[0] for line in done.stdout.splitlines()}
    assert cells == {"m2_space_235", "m2_space_240"}

    passing = run(planted, "two_tops.gds", options=["--top", "m2_space_240"])
    assert passing.returncode == 0 and "m2_space_235" not in passing.stdout

    missing = run(planted, "two_tops.gds", options=["--top", "absent_cell"])
    assert missing.returncode == 2 and "no cell absent_cell" in missing.stderr


def test_several_files(planted):
    done = run(planted, "m2_space_240.gds", "m2_space_235.gds")
    assert done.returncode == 1
    cells = [line.split(":")[0] for line in done.stdout.splitlines()]
    assert cells == ["m2_space_240"] * len(RULES) + ["m2_space_235"] * (len(RULES) + 1)


def test_no_metal_is_undecided(planted):
    done = run(planted, "no_metal.gds")
    assert done.returncode == 2
    assert "undecided" in done.stdout and "pass" not in done.stdout


def test_bad_files(planted):
    python, folder = planted
    whole = (folder / "m2_space_235.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (folder / "garbled.gds").write_bytes(bytes(range(256)) * 4)

    for name, message in [("absent.gds", "no such file"), ("truncated.gds", "unreadable GDS"),
                          ("garbled.gds", "not a GDS file"), ("oasis.gds", "not a GDS file"),
                          ("no_cell.gds", "no cell"),
                          ("coarse_grid.gds", "database unit 0.01 um cannot resolve")]:
        done = run(planted, name)
        assert done.returncode == 2, name
        assert message in done.stderr and done.stdout == "", name


def test_bad_file_beside_a_good_one(planted):
    done = run(planted, "m2_space_240.gds", "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr


def test_make_target(planted, tmp_path):
    python, folder = planted
    if shutil.which("make") is None:
        pytest.fail("make is missing")
    command = ["make", "-s", "-f", str(ROOT / "layout" / "rules.mk"), "rules", f"RULES_PYTHON={python}",
               f"LUB_CHECK={LUB_CHECK}", f"WIDE_METAL_CHECK={CHECK}"]
    layout = tmp_path / "build" / "layout"

    empty = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert empty.returncode != 0 and "no GDS" in empty.stderr

    layout.mkdir(parents=True)
    shutil.copy(folder / "rules_clean.gds", layout)
    clean = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "lu_b worst" in clean.stdout and "M2.e worst space 0.240" in clean.stdout

    # each check fails the target, and the other one still runs
    for name, other in [("rules_wide_fail", "lu_b worst"), ("rules_lub_fail", "M2.e worst space 0.240")]:
        shutil.rmtree(layout)
        layout.mkdir()
        shutil.copy(folder / f"{name}.gds", layout)
        failed = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
        assert failed.returncode != 0, name
        assert f"{name}:" in failed.stdout and other in failed.stdout and "fail" in failed.stdout, name
