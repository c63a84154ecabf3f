import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "cells"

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
    "idac_mirror": ("cellm celll vbp lfp vdd vss", [
        "xmsr vbp vss cellm cellm sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xmsd vss vdd cellm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmlr1 nmid gl celll vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmlr0 nmid gl celll vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmlv1 vbp gl nmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmlv0 vbp gl nmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmlt0 nmid gl nt vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xmlt1 nt gl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xmld vss vdd celll vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xmgp gl lfp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmgn gl lfp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
    ]),
    "idac_bias": ("vbp vcas vswh lfp vdd vss", [
        "xmb1 nb vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmb2 nb vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl7 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl6 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl5 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl4 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl3 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl2 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl1 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmbl0 nl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmsl nb lfpb nl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmn2 nb nb nx vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn1 nx nx vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn4 vcas nb ny vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xmn3 ny nx vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1",
        "xcb nb vss cparasitic C=2f",
        "xcc vcas vss cparasitic C=5f",
        "xm5 vcas vcas vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1 m=1",
        "xmip lfpb lfp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmin lfpb lfp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
        "xmb3 vswh vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl8 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl7 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl6 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl5 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl4 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl3 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl2 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl1 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmwl0 nwl vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmswl vswh lfpb nwl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmw1 nw nw vswh vdd sg13_lv_pmos w=0.3u l=10u ng=1 m=1",
        "xmw2 nw nw vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1",
        "xmcw vss vswh vss vss sg13_lv_nmos w=5u l=5u ng=1 m=1",
        "xmr1 nrep vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmr2 sense vcas nrep vdd sg13_lv_pmos w=2u l=2u ng=1 m=1",
        "xmd1 nref vbp vdd vdd sg13_lv_pmos w=0.84u l=7u ng=1 m=1",
        "xmnd2 nref nref vss vss sg13_lv_nmos w=0.15u l=24u ng=1 m=1",
        "xmnd1 nref nref vss vss sg13_lv_nmos w=0.15u l=24u ng=1 m=1",
        "xmnd0 nref nref vss vss sg13_lv_nmos w=0.15u l=24u ng=1 m=1",
        "xmns1 sense nref vss vss sg13_lv_nmos w=0.15u l=24u ng=1 m=1",
        "xmns0 sense nref vss vss sg13_lv_nmos w=0.15u l=24u ng=1 m=1",
        "xmst nstart sense vcas vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1",
        "xmwu vswh vss vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 m=1",
        "xmsm nstart nref vss vss sg13_lv_nmos w=6u l=1u ng=1 m=1",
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


# netlisted into a folder of the test's own, so that the tests can run beside a sign-off that reads build/cells
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("cells")
    result = make(f"CELLS_BUILD={build}", home=tmp_path_factory.mktemp("home"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: (build / f"{cell}.spice").read_text() for cell in CELLS}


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


def devices_of(netlists, cell):
    return [device(line) for line in statements(netlists[cell])[1:-1]]


def size(entry):
    parameters = dict(entry[3])
    return parameters.get("w"), parameters.get("l")


def test_every_copy_on_vbp_is_drawn_like_the_unit_source(netlists):
    source = size(next(entry for entry in devices_of(netlists, "idac_unit") if entry[0] == "xm1"))
    copies = [entry for entry in devices_of(netlists, "idac_bias") if entry[1][1] == "vbp"]
    assert len(copies) == 22
    assert {size(entry) for entry in copies} == {source}


def test_no_device_shares_a_mismatch_draw(netlists):
    for cell in CELLS:
        assert {dict(entry[3]).get("m") for entry in devices_of(netlists, cell)} <= {"1", None}


def test_replica_switches_match_the_steering_switch(netlists):
    steering = size(next(entry for entry in devices_of(netlists, "idac_switch") if entry[0] == "xmso"))
    replicas = [entry for entry in devices_of(netlists, "idac_mirror") if entry[-2] == "sg13_lv_pmos"
                and not entry[0].startswith("xmg")]
    assert len(replicas) == 7
    assert {size(entry) for entry in replicas if entry[0] != "xmsr"} == {steering}


def test_always_on_replica_is_half_width_with_its_body_on_cellm(netlists):
    steering = next(entry for entry in devices_of(netlists, "idac_switch") if entry[0] == "xmso")
    replica = next(entry for entry in devices_of(netlists, "idac_mirror") if entry[0] == "xmsr")
    assert replica[1] == ("vbp", "vss", "cellm", "cellm")
    assert size(replica) == ("1u", "0.13u")
    assert size(steering) == ("2u", "0.13u")


def gate_of(netlist, name):
    return next(entry for entry in (device(line) for line in statements(netlist)[1:-1]) if entry[0] == name)[1][1]


def test_replica_fault_gates_the_always_on_switch_off(tmp_path):
    cells = copy_cells(tmp_path / "cells")
    patch = ROOT / "tests" / "faults" / "mirror_replica_gate_vdd.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    build = tmp_path / "build"
    result = make(f"CELLS_DIR={cells}", f"CELLS_BUILD={build}", home=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (build / "idac_mirror.spice").read_text()
    assert gate_of(netlist, "xmsr") == "vdd"
    assert gate_of(netlist, "xmlr0") == "gl"
