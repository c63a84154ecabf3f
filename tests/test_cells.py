import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build" / "cells"

CELLS = {
    "idac_unit": ("vdd vbp vcas out", [
        "xm1 n1 vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xm2 out vcas n1 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1",
    ]),
    "idac_switch": ("on cell iout vswh vdd vss", [
        "xmip onb on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmin onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
        "xmop gout on vswh vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "xmon gout on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xmdp gdump onb vswh vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "xmdn gdump onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xmso iout gout cell vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmsd vss gdump cell vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xcg gout vss cparasitic c=1f",
        "xcd gdump vss cparasitic c=1f",
    ]),
    "idac_mirror": ("cell vbp vdd vss", [
        "xmsr vbp vss cell vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmsd vss vdd cell vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
    ]),
    "idac_bias": ("vbp vcas vswh vdd vss", [
        "xmb1 nb vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmb2 nb vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmn1 nx nx vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn2 nb nb nx vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn3 ny nx vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn4 vcas nb ny vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xm5 vcas vcas vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 m=1",
        "xmb3 vswh vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmw1 nw nw vswh vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1",
        "xmw2 nw nw vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1",
        "xmcw vss vswh vss vss sg13_lv_nmos w=5u l=5u ng=1 m=1",
        "xcb nb vss cparasitic c=2f",
        "xcc vcas vss cparasitic c=5f",
    ]),
}


def make(*arguments, home):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("xschem"), "xschem is not installed"
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(["make", "-f", "cells/cells.mk", "cells", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def device(line):
    tokens = line.lower().split()
    names = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    return names[0], tuple(names[1:-1]), names[-1], tuple(sorted(parameters.items()))


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    for cell in CELLS:
        (BUILD / f"{cell}.spice").unlink(missing_ok=True)
    result = make(home=tmp_path_factory.mktemp("home"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: (BUILD / f"{cell}.spice").read_text() for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_subckt_and_ports(netlists, cell):
    lines = statements(netlists[cell])
    ports, _ = CELLS[cell]
    assert lines[0].lower().split() == [".subckt", cell, *ports.split()]
    assert lines[-1].lower() == ".ends"

    # the file is included beside other cells, so no other control lines
    assert [line for line in lines[1:-1] if line.startswith(".")] == []


@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_table(netlists, cell):
    built = [device(line) for line in statements(netlists[cell])[1:-1]]
    names = [entry[0] for entry in built]
    assert len(names) == len(set(names)), f"duplicate instance in {cell}"
    _, table = CELLS[cell]
    assert set(built) == {device(line) for line in table}


def copy_cells(target):
    target.mkdir()
    for pattern in ("*.sch", "*.sym"):
        for path in CELLS_DIR.glob(pattern):
            shutil.copy(path, target)
    return target


def test_missing_schematic_fails(tmp_path):
    cells = copy_cells(tmp_path / "cells")
    (cells / "idac_mirror.sch").unlink()
    build = tmp_path / "build"
    result = make("-k", f"CELLS_DIR={cells}", f"CELLS_BUILD={build}", home=tmp_path)
    assert result.returncode != 0
    assert not (build / "idac_mirror.spice").exists()
    assert (build / "idac_unit.spice").is_file()


def test_unwritten_netlist_fails(tmp_path):
    build = tmp_path / "build"
    result = make(f"CELLS_BUILD={build}", "XSCHEM=true", home=tmp_path)
    assert result.returncode != 0
    assert "was not written" in result.stderr
    assert not list(build.glob("*.spice"))
