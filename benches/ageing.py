#!/usr/bin/env python3
"""Ageing bench: stress at mid-code, shift every threshold of the IP, and measure again."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import NOMINAL_LSB, MeasureError  # noqa: E402
from measure import ageing, ngspice, table  # noqa: E402

FIXTURE = "benches/ageing_fixture.spice"
VSD1_PLUS = "vdd"
VSD1_MINUS = "xcore.xarray.n1_array"
PREFIXES = ageing.PREFIXES
STRESS_CODE = 128
FULL_CODE = 255

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def _setting(name, default=None):
    value = os.environ.get(name, default)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def _simulate(folder, name, includes, commands):
    control = "\n".join(["set num_threads=1", *commands, "quit"])
    return ngspice.run(folder, name, f"* ageing, {name}\n{includes}\n.control\n{control}\n.endc\n.end\n")


def _figures(text, names):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise MeasureError(f"{match[1]} is printed twice")
            found[match[1].lower()] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the measuring run printed no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise MeasureError(f"not a number among {found}") from None


def _measure_commands(code, suffix, vsd1=None):
    commands = [f"alter vcode dc={code}", "op", f"let current_{code}_{suffix} = i(vmeas)"]
    printed = [f"current_{code}_{suffix}"]
    if vsd1:
        commands.append(f"let vsd1_{suffix} = v({vsd1[0]}) - v({vsd1[1]})")
        printed.append(f"vsd1_{suffix}")
    return commands + ["print " + " ".join(printed)], printed


def main(argv=None):
    table.Parser(prog="ageing", description="ageing bench, run by signoff from the project's root").parse_args(argv)
    fixture = ROOT / os.environ.get("IDAC_AGEING_FIXTURE", FIXTURE)
    vsd1 = os.environ.get("IDAC_AGEING_VSD1_PLUS", VSD1_PLUS), os.environ.get("IDAC_AGEING_VSD1_MINUS", VSD1_MINUS)
    if not all(vsd1):
        raise MeasureError("the nodes of VSD1 are not set (VSD1_PLUS, VSD1_MINUS)")

    folder = Path(_setting("SIGNOFF_DIR")).resolve()
    # the decoder's standard cells come from the kit, as signoff gives them to a deck
    cells = Path(_setting("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    paths = [Path(_setting("SIGNOFF_HEADER")), Path(_setting("SIGNOFF_NETLIST")), cells, fixture]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    includes = "\n".join(f'.include "{path.resolve()}"' for path in paths)

    # devices of the IP
    listing = _simulate(folder, "ageing_listing", includes, ["listing e"])
    chosen = ageing.devices(listing, PREFIXES)

    # stress at mid-code
    stress = _simulate(folder, "ageing_stress", includes,
                       [f"alter vcode dc={STRESS_CODE}", "op", *ageing.print_lines(chosen)])
    found = ageing.shifts(chosen, ageing.operating_point(stress))
    (folder / "shifts.txt").write_text(ageing.shift_table(found))

    # before and after in one process
    commands, names = [], []
    for suffix in ("before", "after"):
        if suffix == "after":
            commands += ageing.alter_lines(found)
        codes = [0, FULL_CODE, STRESS_CODE] if suffix == "before" else [FULL_CODE, STRESS_CODE]
        for code in codes:
            more, printed = _measure_commands(code, suffix, vsd1 if code == FULL_CODE else None)
            commands += more
            names += printed
    values = _figures(_simulate(folder, "ageing_measure", includes, commands), names)

    table.require_current(values["current_0_before"], values[f"current_{FULL_CODE}_before"])
    return {
        "full_scale_shift_lsb": abs(values[f"current_{FULL_CODE}_after"] - values[f"current_{FULL_CODE}_before"]) / NOMINAL_LSB,
        "mid_code_shift_lsb": abs(values[f"current_{STRESS_CODE}_after"] - values[f"current_{STRESS_CODE}_before"]) / NOMINAL_LSB,
        "vsd1_before_v": values["vsd1_before"],
        "vsd1_after_v": values["vsd1_after"],
        **ageing.summary(found),
    }


if __name__ == "__main__":
    sys.exit(table.run(main, prog="ageing"))
