import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"

sys.path.insert(0, str(ROOT / "layout"))

from coupling import parse_value  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def pair(done, first, second):
    match = re.search(rf"^  ({first} {second}|{second} {first}) (\S+)$", done.stdout, re.M)
    assert match, done.stdout
    return float(match.group(2))


@pytest.mark.parametrize("text", ["1.5e-15", "1.5f", "0.0015p", "1.5fF", "1.5E-3P", "c=1.5f"])
def test_values(text):
    assert parse_value(text) == pytest.approx(1.5e-15)


def test_array_groups():
    found = figures(run(CASES / "array.spice"))
    # both node orders add up: cell3 to vdd 2 fF and vdd to cell7 3 fF
    assert float(found["cells_vdd_ff"]) == pytest.approx(5.0)
    assert float(found["cells_vss_ff"]) == pytest.approx(1.0)
    assert float(found["output_side_ff"]) == pytest.approx(5.0 + 0.25 + 0.2 + 0.7)
    # vbp to vss and to cell4, cellm to cell2; vbp to vcas and vdd and cellm to vdd are left out
    assert float(found["diode_ap_ff"]) == pytest.approx(1.7)
    assert float(found["diode_ap_output_ff"]) == pytest.approx(1.7 * 25.5)
    # cellm's capacitor to vdd, written over a continuation line, is listed but not in the diode sum
    assert float(found["cellm_vdd_ff"]) == pytest.approx(50.0)
    # celll's capacitor to node 0 counts as vss
    assert float(found["celll_vss_ff"]) == pytest.approx(0.4)
    assert float(found["diode_lfp_output_ff"]) == pytest.approx(2.1 * 2.55)


@pytest.mark.parametrize("case, worse, value", [
    ("array.spice", "ap", 1.7 * 25.5),
    ("lfp_worse.spice", "lfp", 21.7 * 2.55),
])
def test_worse_range_in_both_orders(case, worse, value):
    found = figures(run(CASES / case))
    assert found["diode_worse_range"] == worse
    assert float(found["diode_output_ff"]) == pytest.approx(value)


def test_swapped_net_moves_the_answer():
    found = figures(run(CASES / "swapped.spice"))
    assert float(found["cells_vdd_ff"]) == pytest.approx(3.0)
    assert float(found["cells_vss_ff"]) == pytest.approx(3.0)


def test_ground_spellings_are_shown():
    done = run(CASES / "array.spice")
    assert re.search(r"^  vss holds 1 nets: vss \(also spelled 0\)$", done.stdout, re.M), done.stdout
    assert re.search(r"^  cells holds 19 nets: ", done.stdout, re.M)
    assert re.search(r"^  internal holds 1 nets: net_1$", done.stdout, re.M)


def test_named_groups():
    done = run(CASES / "array.spice", "--group", "low=cell0..cell3", "--group", "supply=vdd",
               "--group", "ground=gnd")
    assert pair(done, "low", "supply") == pytest.approx(2.0)
    assert pair(done, "low", "ground") == pytest.approx(1.0)
    assert "diode_output_ff" not in done.stdout


@pytest.mark.parametrize("arguments, message", [
    (["missing.spice"], "cannot read"),
    (["garbled.spice"], "is not a number"),
    (["negative.spice"], "negative"),
    (["no_capacitor.spice"], "no capacitor"),
    (["no_celll.spice"], "no capacitor on celll"),
    (["two_scopes.spice"], "several scopes"),
    (["array.spice", "--group", "low=cell3..cell0"], "backwards"),
    (["array.spice", "--group", "odd=cellm..celll"], "not of the form"),
    (["array.spice", "--group", "a=vdd", "--group", "b=vdd"], "in both"),
])
def test_bad_input_fails(arguments, message):
    done = run(CASES / arguments[0], *arguments[1:])
    assert done.returncode != 0
    assert message in done.stderr
    assert "diode_output_ff" not in done.stdout


def test_one_scope_chosen():
    found = figures(run(CASES / "two_scopes.spice", "--subckt", "idac_array"))
    assert float(found["cells_vdd_ff"]) == pytest.approx(5.0)
