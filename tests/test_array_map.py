import importlib.util
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array_map"
MAP = ROOT / "layout" / "idac_array.map"
UNIT_NETLIST = ROOT / "build" / "cells" / "idac_unit.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen_array = load("gen_array", ROOT / "spice" / "gen_array.py")
gen_map = load("gen_map", ROOT / "layout" / "gen_map.py")

WEIGHTS = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "m": 10, "l": 90}
WEIGHTS.update({f"s{k}": 16 for k in range(1, 16)})
LINES = {f"b{k}": f"cell{k}" for k in range(4)}
LINES.update({f"s{k}": f"cell{k + 3}" for k in range(1, 16)})
LINES.update({"m": "cellm", "l": "celll"})
PORTS = "vdd vss vbp vcas " + " ".join(f"cell{k}" for k in range(19)) + " cellm celll"
RING_AND_FILL = 100


def short_groups(counts):
    return {group: counts.get(group, 0) for group, units in WEIGHTS.items() if counts.get(group, 0) != units}


def instances(text):
    """{node: instances} of the live units, and the count of dummies."""
    live, dummies = Counter(), 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("xu"):
            continue
        assert words[-1] == "idac_unit", line
        if words[1:5] == ["vdd"] * 4:
            dummies += 1
        else:
            assert words[1:4] == ["vdd", "vbp", "vcas"], line
            live[words[4]] += 1
    return live, dummies


@pytest.fixture(scope="module")
def rows():
    return gen_array.read_map(MAP)


def test_every_weight_has_its_units(rows):
    counts = gen_array.unit_counts(rows)
    assert short_groups(counts) == {}
    assert sum(counts[group] for group in WEIGHTS) == 355
    assert counts["l"] == 90


def test_the_one_unit_bit_sits_on_the_centre_cell(rows):
    assert rows[len(rows) // 2][len(rows[0]) // 2] == "b0"


def test_every_group_is_symmetric_in_both_axes(rows):
    assert [row[::-1] for row in rows] == rows
    assert rows[::-1] == rows


def lfp_places(rows):
    middle_row, middle_column = len(rows) // 2, len(rows[0]) // 2
    return {(column - middle_column, middle_row - row)
            for row, tokens in enumerate(rows) for column, token in enumerate(tokens) if token == "l"}


def test_the_lfp_line_is_symmetric_about_the_centre(rows):
    cells = lfp_places(rows)
    assert len(cells) == 90
    assert {(-i, j) for i, j in cells} == cells
    assert {(i, -j) for i, j in cells} == cells


def test_every_group_has_the_second_moments_of_the_whole_array():
    grid = gen_map.placement()
    live = [cell for cell, group in grid.items() if group != "d"]
    whole = gen_map.moments(live)
    for group in ["m", "l"] + [f"s{k}" for k in range(1, 16)]:
        count, across, along = gen_map.moments([cell for cell, owner in grid.items() if owner == group])
        assert abs(across / count - whole[1] / whole[0]) < 0.1 * whole[1] / whole[0], group
        assert abs(along / count - whole[2] / whole[0]) < 0.1 * whole[2] / whole[0], group


def test_the_committed_map_is_the_generator_output():
    assert MAP.read_text() == "\n".join(gen_map.lines()) + "\n"


def test_netlist_has_one_instance_per_unit_and_no_wire_loads(rows):
    text = "\n".join(gen_array.lines(rows))
    live, dummies = instances(text)
    assert live == Counter({LINES[group]: units for group, units in WEIGHTS.items()})
    assert dummies == gen_array.unit_counts(rows)["d"] == RING_AND_FILL
    assert f".subckt idac_array {PORTS}" in text.splitlines()
    assert "cparasitic" not in text
    assert not re.search(r"\bm=", text)


def patched(tmp_path, fault):
    (tmp_path / "layout").mkdir()
    shutil.copy(MAP, tmp_path / "layout" / "idac_array.map")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    return gen_array.read_map(tmp_path / "layout" / "idac_array.map")


def test_a_unit_turned_dummy_is_counted_short(tmp_path):
    rows = patched(tmp_path, "segment_15_units")
    assert short_groups(gen_array.unit_counts(rows)) == {"s8": 15}
    live, dummies = instances("\n".join(gen_array.lines(rows)))
    assert live["cell11"] == 15
    assert dummies == RING_AND_FILL + 1


def test_an_lfp_line_of_80_units_stays_symmetric(tmp_path):
    rows = patched(tmp_path, "lfp_80_units")
    assert short_groups(gen_array.unit_counts(rows)) == {"l": 80}
    cells = lfp_places(rows)
    assert {(-i, j) for i, j in cells} == cells
    assert {(i, -j) for i, j in cells} == cells
    live, dummies = instances("\n".join(gen_array.lines(rows)))
    assert live["celll"] == 80
    assert dummies == RING_AND_FILL + 10


def test_small_map_gives_one_unit_per_line():
    live, dummies = instances("\n".join(gen_array.lines(gen_array.read_map(CASES / "small.map"))))
    assert live == Counter(LINES.values())
    assert dummies == 28


@pytest.mark.parametrize("case, reason", [
    ("garbled", "unknown token 's16'"),
    ("ragged", "not one width"),
    ("even", "both must be odd"),
    ("no_mirror", "no unit of m$"),
    ("no_lfp", "no unit of l$"),
    ("open_ring", "outer ring"),
    ("empty", "no rows"),
])
def test_bad_map_is_refused(case, reason):
    with pytest.raises(gen_array.MapError, match=reason):
        gen_array.read_map(CASES / f"{case}.map")


def test_missing_map_fails(tmp_path):
    with pytest.raises(OSError):
        gen_array.read_map(tmp_path / "none.map")
    result = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_array.py"), "--map", str(tmp_path / "none.map")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.map" in result.stderr


def draw(tmp_path, case):
    """Runs the layout script in a scratch tree whose map is the given case, None for no map."""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not installed")
    if not UNIT_NETLIST.is_file():
        pytest.fail(f"{UNIT_NETLIST} is missing, run make cells")
    (tmp_path / "layout").mkdir()
    (tmp_path / "build" / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "idac_array.tcl", tmp_path / "layout")
    shutil.copy(UNIT_NETLIST, tmp_path / "build" / "cells")
    if case is not None:
        shutil.copy(CASES / f"{case}.map", tmp_path / "layout" / "idac_array.map")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "layout/idac_array.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    return result, tmp_path / "build" / "layout" / "idac_array.gds"


def test_layout_script_draws_a_small_map(tmp_path):
    result, gds = draw(tmp_path, "small")
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
    assert "7 rows of 7 units" in result.stdout


@pytest.mark.parametrize("case, reason", [
    ("garbled", "unknown token s16"),
    ("ragged", "not rectangular"),
    ("even", "odd rows and columns"),
    ("no_mirror", "no unit of m\n"),
    ("no_lfp", "no unit of l\n"),
    ("open_ring", "outer ring"),
    (None, "cannot read"),
])
def test_layout_script_refuses_a_bad_or_missing_map(tmp_path, case, reason):
    result, gds = draw(tmp_path, case)
    assert result.returncode != 0
    assert "idac_array.tcl:" in result.stderr
    assert reason in result.stderr
    assert not gds.exists()
