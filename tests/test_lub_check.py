import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "lub_check.py"
PLANTED = ROOT / "tests" / "cases" / "lub" / "planted.py"


@pytest.fixture(scope="module")
def planted(tmp_path_factory, klayout_python):
    python = klayout_python
    folder = tmp_path_factory.mktemp("lub")
    subprocess.run([python, str(PLANTED), str(folder)], check=True, timeout=120)
    return python, folder


def run(planted, *names, options=()):
    python, folder = planted
    return subprocess.run([python, str(CHECK), *options, *(str(folder / name) for name in names)],
                          capture_output=True, text=True, timeout=300)


def worst(done):
    return float(re.search(r"worst N\+ to tie ([0-9.]+) um", done.stdout).group(1))


@pytest.mark.parametrize("case, distance, status", [
    ("end_tie_60", 59.0, 1),
    ("end_tie_15", 14.0, 0),
    ("both_ties_60", 29.0, 1),
    ("both_ties_40", 19.0, 0),
    ("inside_nwell", 4.0, 0),
    ("near_far", 14.0, 0),
    ("far_near", 14.0, 0),
    ("diagonal", 21.21, 1),
    ("hierarchy", 14.8, 0),
])
def test_distance(planted, case, distance, status):
    done = run(planted, f"{case}.gds")
    assert done.returncode == status, done.stdout + done.stderr
    assert done.stdout.startswith(f"{case}: lu_b")
    assert worst(done) == pytest.approx(distance, abs=0.05)
    assert done.stdout.rstrip().endswith("pass" if status == 0 else "fail")


def test_no_tie_fails(planted):
    done = run(planted, "no_tie.gds")
    assert done.returncode == 1
    assert "no substrate tie" in done.stdout and done.stdout.rstrip().endswith("fail")


def test_no_activ_is_undecided(planted):
    done = run(planted, "no_activ.gds")
    assert done.returncode == 2
    assert "undecided" in done.stdout and "pass" not in done.stdout


def test_nothing_to_judge_is_not_a_pass(planted):
    done = run(planted, "pmos_only.gds")
    assert done.returncode == 0
    assert "nothing to judge" in done.stdout and "pass" not in done.stdout


def test_several_files(planted):
    done = run(planted, "end_tie_15.gds", "end_tie_60.gds")
    assert done.returncode == 1
    assert [line.split(":")[0] for line in done.stdout.splitlines()] == ["end_tie_15", "end_tie_60"]


def test_top_cell(planted):
    child = run(planted, "hierarchy.gds", options=["--top", "nplus_strip"])
    assert child.returncode == 1 and "no substrate tie" in child.stdout

    missing = run(planted, "hierarchy.gds", options=["--top", "absent_cell"])
    assert missing.returncode == 2 and "no cell absent_cell" in missing.stderr


def test_bad_files(planted):
    python, folder = planted
    whole = (folder / "end_tie_15.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (folder / "garbled.gds").write_bytes(bytes(range(256)) * 4)

    for name, message in [("absent.gds", "no such file"), ("truncated.gds", "unreadable GDS"),
                          ("garbled.gds", "not a GDS file"), ("oasis.gds", "not a GDS file")]:
        done = run(planted, name)
        assert done.returncode == 2, name
        assert message in done.stderr and done.stdout == "", name


def test_make_target(planted, tmp_path):
    python, folder = planted
    if shutil.which("make") is None:
        pytest.fail("make is missing")
    # the wide-metal half of the target is left out here, its own tests run both halves
    command = ["make", "-s", "-f", str(ROOT / "layout" / "rules.mk"), "rules",
               f"LUB_PYTHON={python}", f"LUB_CHECK={CHECK}", "WIDE_METAL_PYTHON=true"]

    empty = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert empty.returncode != 0 and "no GDS" in empty.stderr

    (tmp_path / "build" / "layout").mkdir(parents=True)
    shutil.copy(folder / "end_tie_15.gds", tmp_path / "build" / "layout")
    passed = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert passed.returncode == 0 and passed.stdout.rstrip().endswith("pass")

    shutil.copy(folder / "end_tie_60.gds", tmp_path / "build" / "layout")
    failed = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert failed.returncode != 0 and "end_tie_60" in failed.stdout
