import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import ageing  # noqa: E402
from measure.ageing import threshold_shift  # noqa: E402

# lines as ngspice 45 prints them, models cut short
LISTING = """\
   600 : vdd vdd 0    1.200000000000000e+00
   205 : .model xcore.xm1:sg13g2_lv_pmos_psp_rf pspnqs103va type=-1 level=103.60
   342 : n.xcore.xm1.nsg13_lv_pmos xcore.nd xcore.nd vdd vdd xcore.xm1:sg13g2_lv_pmos_psp w=    4.0e-06
   215 : n.xcore.xm4.nsg13_lv_nmos xcore.nd vbn nin 0 xcore.xm4:sg13g2_lv_nmos_psp w=    2.0e-06
   215 : n.xdec.xu1.xn0.nsg13_lv_nmos xdec.y xdec.a 0 0 xdec.xu1.xn0:sg13g2_lv_nmos_psp w=    7.4e-07
   215 : n.xload.nsg13_lv_nmos load load 0 0 xload:sg13g2_lv_nmos_psp w=    4.0e-06
   215 : n.xcoreref.xm1.nsg13_lv_nmos a b 0 0 xcoreref.xm1:sg13g2_lv_nmos_psp w=    4.0e-06
   605 : bref nin 0 i= v(code) *   1.0000000000e-07
"""

STRESS = """\
No. of Data Rows : 1
@n.xcore.xm1.nsg13_lv_pmos[vgs] = 6.0000000000e-01
@n.xcore.xm1.nsg13_lv_pmos[vds] = 6.0000000000e-01
@n.xcore.xm1.nsg13_lv_pmos[ids] = 1.2800000000e-05
@n.xcore.xm1.nsg13_lv_pmos[delvto] = -1.0000000000e-02
@n.xcore.xm4.nsg13_lv_nmos[vgs] = 5.0000000000e-01
@n.xcore.xm4.nsg13_lv_nmos[vds] = 3.0000000000e-01
@n.xcore.xm4.nsg13_lv_nmos[ids] = 1.2800000000e-05
@n.xcore.xm4.nsg13_lv_nmos[delvto] = 2.0000000000e-03
@n.xdec.xu1.xn0.nsg13_lv_nmos[vgs] = 0.0000000000e+00
@n.xdec.xu1.xn0.nsg13_lv_nmos[vds] = 1.2000000000e+00
@n.xdec.xu1.xn0.nsg13_lv_nmos[ids] = 2.0000000000e-11
@n.xdec.xu1.xn0.nsg13_lv_nmos[delvto] = 0.0000000000e+00
"""

MV = 1e-3


@pytest.mark.parametrize("vgs, shift", [(0.6, 15), (0.3, 1.875), (1.2, 120), (-0.6, 15), (0.0, 0)])
def test_pmos_law(vgs, shift):
    assert threshold_shift("pmos", vgs, 0.1, 0.0) == pytest.approx(shift * MV, abs=1e-12)


@pytest.mark.parametrize("vgs, vds, ids, shift", [
    (0.5, 0.6, 1e-6, 15),
    (0.5, 0.6, 0.5e-9, 0),
    (0.5, 0.6, 1e-9, 15),
    (0.5, 0.3, 1e-6, 1.875),
    (1.2, 1.2, 1e-6, 120),
    (0.5, -0.6, -1e-6, 15),
    (1.2, 0.3, 1e-6, 1.875),
])
def test_nmos_law(vgs, vds, ids, shift):
    assert threshold_shift("nmos", vgs, vds, ids) == pytest.approx(shift * MV, abs=1e-12)


def test_unknown_type_fails():
    with pytest.raises(MeasureError):
        threshold_shift("npn", 0.6, 0.6, 1e-6)


def test_devices_under_the_prefixes_only():
    assert ageing.devices(LISTING) == [
        ("n.xcore.xm1.nsg13_lv_pmos", "pmos"),
        ("n.xcore.xm4.nsg13_lv_nmos", "nmos"),
        ("n.xdec.xu1.xn0.nsg13_lv_nmos", "nmos"),
    ]
    assert ageing.devices(LISTING, ["n.xload."]) == [("n.xload.nsg13_lv_nmos", "nmos")]


def test_a_prefix_with_no_device_fails():
    with pytest.raises(MeasureError):
        ageing.devices(LISTING, ["xcore", "xarray"])


def test_shift_is_added_to_delvto():
    found = {item.device: item for item in ageing.shifts(ageing.devices(LISTING), ageing.operating_point(STRESS))}
    pmos, nmos, idle = found.values()
    assert pmos.shift == pytest.approx(15 * MV)
    assert pmos.new_delvto == pytest.approx(-10 * MV + 15 * MV)
    assert nmos.shift == pytest.approx(1.875 * MV)
    assert nmos.new_delvto == pytest.approx(2 * MV + 1.875 * MV)
    assert idle.shift == 0

    lines = ageing.alter_lines(found.values())
    assert len(lines) == 2
    device, value = lines[0].removeprefix("alter ").split(" = ")
    assert device == "@n.xcore.xm1.nsg13_lv_pmos[delvto]"
    assert float(value) == pytest.approx(5 * MV, rel=1e-12)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(3.875 * MV, rel=1e-12)


def test_missing_quantity_fails():
    short = STRESS.replace("@n.xcore.xm4.nsg13_lv_nmos[ids] = 1.2800000000e-05\n", "")
    with pytest.raises(MeasureError):
        ageing.shifts(ageing.devices(LISTING), ageing.operating_point(short))


@pytest.mark.parametrize("value", ["nan", "1.2.3e-05", "-inf"])
def test_bad_value_fails(value):
    with pytest.raises(MeasureError):
        ageing.operating_point(STRESS.replace("1.2800000000e-05", value, 1))


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_summary_picks_the_largest(order):
    found = [ageing.Shift(f"n.xcore.xm{index}.nsg13_lv_pmos", "pmos", vgs, 0, 0, 0, threshold_shift("pmos", vgs, 0, 0))
             for index, vgs in enumerate(order)]
    found.append(ageing.Shift("n.xcore.xm8.nsg13_lv_nmos", "nmos", 1.2, 1.2, 0, 0, 0.0))
    found.append(ageing.Shift("n.xcore.xm9.nsg13_lv_pmos", "pmos", 5e-12, 1.2, 0, 0, threshold_shift("pmos", 5e-12, 0, 0)))
    figures = ageing.summary(found)
    assert figures["devices_shifted"] == 2
    assert figures["max_shift_mv"] == pytest.approx(15 * 1.5**3)


def test_command_line(tmp_path):
    (tmp_path / "listing.log").write_text(LISTING)
    (tmp_path / "stress.log").write_text(STRESS)
    done = subprocess.run([sys.executable, "-m", "measure.ageing", tmp_path / "listing.log", tmp_path / "stress.log",
                           "--alter", tmp_path / "alter.txt"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "devices_shifted = 2\nmax_shift_mv = 15\n"
    assert (tmp_path / "alter.txt").read_text().count("alter @n.") == 2

    (tmp_path / "stress.log").write_text(STRESS.replace("[delvto] = 2.0000000000e-03", "[vth] = 0.3"))
    done = subprocess.run([sys.executable, "-m", "measure.ageing", tmp_path / "listing.log", tmp_path / "stress.log"],
                          cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert "delvto" in done.stderr
