import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("ageing_bench", ROOT / "benches" / "ageing.py")
ageing_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ageing_bench)
CASES = ROOT / "tests" / "cases" / "ageing"
NAMES = ["full_scale_shift_lsb", "mid_code_shift_lsb", "vsd1_before_v", "vsd1_after_v", "devices_shifted", "max_shift_mv",
         "lfp_full_scale_shift_ap_stress_lsb", "lfp_mid_code_shift_ap_stress_lsb", "lfp_full_scale_shift_lfp_stress_lsb",
         "lfp_mid_code_shift_lfp_stress_lsb", "lfp_full_scale_shift_lsb", "lfp_mid_code_shift_lsb",
         "lfp_stress_max_shift_mv"]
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
        "SIGNOFF_VDD": "1.2",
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

    log = (folder / "ageing_measure.log").read_text() + (folder / "ageing_measure_lfp.log").read_text()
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


def test_lfp_range_reads_a_tenth_in_its_own_lsb(aged):
    # the stand-in's reference gives 10 nA a code with lfp high, and its fixed-bias xm3 adds the same 3 uA
    figures, _, currents = aged
    assert currents["current_255_lfp_ap_before"] - currents["current_0_lfp_ap_before"] == pytest.approx(2.55e-6, rel=0.1)
    assert currents["current_255_before"] - currents["current_0_before"] == pytest.approx(25.5e-6, rel=0.1)
    for history in ("ap", "lfp"):
        assert figures[f"lfp_full_scale_shift_{history}_stress_lsb"] == pytest.approx(
            (currents[f"current_255_lfp_{history}_before"] - currents[f"current_255_lfp_{history}_after"]) / 10e-9, rel=1e-5)
        assert figures[f"lfp_mid_code_shift_{history}_stress_lsb"] == pytest.approx(
            (currents[f"current_128_lfp_{history}_before"] - currents[f"current_128_lfp_{history}_after"]) / 10e-9, rel=1e-5)
    # xm3 loses about 0.33 uA in either history, some 33 of the 10 nA LSB
    assert 25 < figures["lfp_full_scale_shift_lsb"] < 45


def test_lfp_history_is_stressed_in_its_own_range(aged, tmp_path_factory):
    # with a tenth of the reference the diode xm1 sits at a lower VSG, so it shifts less than in the other history
    figures, shifts, _ = aged
    folder = next(path for path in tmp_path_factory.getbasetemp().iterdir() if path.name.startswith("ageing"))
    lines = (folder / "lfp_shifts.txt").read_text().splitlines()
    lfp = {row[0]: dict(zip(lines[0].split(), row)) for row in (line.split() for line in lines[1:])}
    diode = "n.xcore.xm1.nsg13_lv_pmos"
    assert 0 < float(lfp[diode]["shift_mv"]) < 0.8 * float(shifts[diode]["shift_mv"])
    assert figures["lfp_full_scale_shift_lsb"] == max(figures["lfp_full_scale_shift_ap_stress_lsb"],
                                                      figures["lfp_full_scale_shift_lfp_stress_lsb"])


@pytest.mark.parametrize("ap, lfp", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_history_in_both_orders(ap, lfp):
    figures = {"lfp_full_scale_shift_ap_stress_lsb": ap, "lfp_full_scale_shift_lfp_stress_lsb": lfp}
    assert ageing_bench.worst_history(figures, "lfp_full_scale_shift_{history}_stress_lsb") == 1.5


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_VDD": ""},
    {"SIGNOFF_VDD": "nokit"},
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
