import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ageing"
NAMES = ["full_scale_shift_lsb", "mid_code_shift_lsb", "vsd1_before_v", "vsd1_after_v", "devices_shifted", "max_shift_mv"]
DEVICES = {
    "n.xcore.xm1.nsg13_lv_pmos", "n.xcore.xm2.nsg13_lv_pmos", "n.xcore.xm3.nsg13_lv_pmos",
    "n.xcore.xm4.nsg13_lv_nmos", "n.xcore.xm5.nsg13_lv_nmos",
    "n.xdec.xn1.nsg13_lv_nmos", "n.xdec.xn2.nsg13_lv_nmos", "n.xdec.xp1.nsg13_lv_pmos", "n.xdec.xp2.nsg13_lv_pmos",
}


def bench(folder, **changes):
    # the kit's start-up file beside the decks loads the models' OSDI, as in a hand-run deck
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {
        "PDK": "ihp-sg13g2",
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(CASES / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "netlist.spice"),
        "SIGNOFF_CORNER": "typical",
        "IDAC_AGEING_FIXTURE": str(CASES / "fixture.spice"),
        "IDAC_AGEING_VSD1_MINUS": "xcore.nd",
    }
    environment |= changes
    return subprocess.run([sys.executable, "benches/ageing.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def aged(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ageing")
    done = bench(folder)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == NAMES
    figures = {name: float(value) for name, value in figures.items()}

    lines = (folder / "shifts.txt").read_text().splitlines()
    header = lines[0].split()
    shifts = {row[0]: dict(zip(header, row)) for row in (line.split() for line in lines[1:])}

    log = (folder / "ageing_measure.log").read_text()
    currents = {name: float(value) for name, value in re.findall(r"(?m)^(current_\w+) = (\S+)$", log)}
    return figures, shifts, currents


def test_only_the_ip_is_shifted(aged):
    figures, shifts, _ = aged
    assert set(shifts) == DEVICES
    moved = [name for name, row in shifts.items() if float(row["shift_mv"]) >= 1e-3]
    assert figures["devices_shifted"] == len(moved)
    for idle in ("n.xcore.xm5.nsg13_lv_nmos", "n.xdec.xn1.nsg13_lv_nmos", "n.xdec.xn2.nsg13_lv_nmos"):
        assert float(shifts[idle]["shift_mv"]) == 0
    assert float(shifts["n.xdec.xp1.nsg13_lv_pmos"]["shift_mv"]) < 1e-20


def test_known_shifts(aged):
    figures, shifts, _ = aged
    # xm3's gate sits 0.6 V below vdd, and xdec.xp2's gate is at ground
    assert float(shifts["n.xcore.xm3.nsg13_lv_pmos"]["shift_mv"]) == pytest.approx(15, abs=0.01)
    assert float(shifts["n.xdec.xp2.nsg13_lv_pmos"]["shift_mv"]) == pytest.approx(120, abs=0.1)
    assert figures["max_shift_mv"] == pytest.approx(120, abs=0.1)
    nmos = shifts["n.xcore.xm4.nsg13_lv_nmos"]
    assert float(nmos["ids_a"]) > 1e-6
    assert float(nmos["shift_mv"]) == pytest.approx(15 * (float(nmos["vds_v"]) / 0.6) ** 3, rel=1e-6)
    for row in shifts.values():
        assert float(row["new_delvto_v"]) == pytest.approx(float(row["delvto_v"]) + float(row["shift_mv"]) * 1e-3, abs=1e-9)


def test_operating_point_signs(aged):
    _, shifts, _ = aged
    for name in ("n.xcore.xm1.nsg13_lv_pmos", "n.xcore.xm2.nsg13_lv_pmos", "n.xcore.xm4.nsg13_lv_nmos"):
        assert float(shifts[name]["vgs_v"]) > 0.4
        assert float(shifts[name]["vds_v"]) > 0.1
        assert float(shifts[name]["ids_a"]) > 10e-6


def test_the_diode_moves_by_its_own_shift(aged):
    # the diode xm1 carries a fixed current, so its VSG grows by about its threshold shift
    figures, shifts, _ = aged
    grown = figures["vsd1_after_v"] - figures["vsd1_before_v"]
    assert grown * 1e3 == pytest.approx(float(shifts["n.xcore.xm1.nsg13_lv_pmos"]["shift_mv"]), rel=0.2)


def test_currents_fall_and_figures_match(aged):
    # xm2 follows the diode, and the fixed-bias xm3 loses about 11 % of its 3 uA
    figures, _, currents = aged
    assert currents["current_255_after"] < currents["current_255_before"]
    assert currents["current_128_after"] < currents["current_128_before"]
    assert figures["full_scale_shift_lsb"] == pytest.approx(
        (currents["current_255_before"] - currents["current_255_after"]) / 100e-9, rel=1e-5)
    assert figures["mid_code_shift_lsb"] == pytest.approx(
        (currents["current_128_before"] - currents["current_128_after"]) / 100e-9, rel=1e-5)
    assert 2 < figures["full_scale_shift_lsb"] < 5


@pytest.mark.parametrize("changes", [
    {"IDAC_AGEING_VSD1_MINUS": ""},
    {"IDAC_AGEING_VSD1_MINUS": "xcore.nowhere"},
    {"IDAC_AGEING_FIXTURE": str(CASES / "none.spice")},
    {"SIGNOFF_NETLIST": str(CASES / "header.spice")},
])
def test_failures_print_nothing(changes, tmp_path):
    done = bench(tmp_path, **changes)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()
