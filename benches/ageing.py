#!/usr/bin/env python3
"""Ageing bench: stress at mid-code, shift every threshold of the IP, and measure again."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import NOMINAL_LSB, RANGES, MeasureError, no_current  # noqa: E402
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


def _range_command(name, vdd):
    return f"alter vlfppin dc={vdd if name == 'lfp' else 0}"


def _measure_commands(code, suffix, vsd1=None):
    commands = [f"alter vcode dc={code}", "op", f"let current_{code}_{suffix} = i(vmeas)"]
    printed = [f"current_{code}_{suffix}"]
    if vsd1:
        commands.append(f"let vsd1_{suffix} = v({vsd1[0]}) - v({vsd1[1]})")
        printed.append(f"vsd1_{suffix}")
    return commands + ["print " + " ".join(printed)], printed


def _stress(folder, includes, chosen, history, vdd):
    log = _simulate(folder, f"ageing_stress_{history}", includes,
                    [_range_command(history, vdd), f"alter vcode dc={STRESS_CODE}", "op", *ageing.print_lines(chosen)])
    return ageing.shifts(chosen, ageing.operating_point(log))


def worst_history(figures, name):
    """The larger of a figure's two histories, stressed in the action-potential and in the lfp range."""
    return max(figures[name.format(history=history)] for history in RANGES)


def _shift(values, code, tag):
    return abs(values[f"current_{code}_{tag}_after"] - values[f"current_{code}_{tag}_before"])


def main(argv=None):
    table.Parser(prog="ageing", description="ageing bench, run by signoff from the project's root").parse_args(argv)
    fixture = ROOT / os.environ.get("IDAC_AGEING_FIXTURE", FIXTURE)
    vsd1 = os.environ.get("IDAC_AGEING_VSD1_PLUS", VSD1_PLUS), os.environ.get("IDAC_AGEING_VSD1_MINUS", VSD1_MINUS)
    if not all(vsd1):
        raise MeasureError("the nodes of VSD1 are not set (VSD1_PLUS, VSD1_MINUS)")

    folder = Path(_setting("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(_setting("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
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

    # two histories, stressed at mid-code in each range
    histories = {history: _stress(folder, includes, chosen, history, vdd) for history in RANGES}
    (folder / "shifts.txt").write_text(ageing.shift_table(histories["ap"]))
    (folder / "lfp_shifts.txt").write_text(ageing.shift_table(histories["lfp"]))

    # before and after in one process for each history: the action-potential history is read in both ranges,
    # the local-field-potential history in its own
    values = {}
    for history, found in histories.items():
        commands, names = [], []
        read = ["ap", "lfp"] if history == "ap" else ["lfp"]
        for suffix in ("before", "after"):
            if suffix == "after":
                commands += ageing.alter_lines(found)
            for name in read:
                commands.append(_range_command(name, vdd))
                codes = [0, FULL_CODE, STRESS_CODE] if suffix == "before" else [FULL_CODE, STRESS_CODE]
                for code in codes:
                    tag = suffix if name == "ap" else f"lfp_{history}_{suffix}"
                    more, printed = _measure_commands(code, tag, vsd1 if code == FULL_CODE and name == "ap" else None)
                    commands += more
                    names += printed
        values |= _figures(_simulate(folder, f"ageing_measure{'' if history == 'ap' else '_lfp'}", includes, commands),
                           names)

    table.require_current(values["current_0_before"], values[f"current_{FULL_CODE}_before"])
    lfp_lsb = RANGES["lfp"]
    figures = {
        "full_scale_shift_lsb": abs(values[f"current_{FULL_CODE}_after"] - values[f"current_{FULL_CODE}_before"]) / NOMINAL_LSB,
        "mid_code_shift_lsb": abs(values[f"current_{STRESS_CODE}_after"] - values[f"current_{STRESS_CODE}_before"]) / NOMINAL_LSB,
        "vsd1_before_v": values["vsd1_before"],
        "vsd1_after_v": values["vsd1_after"],
        **ageing.summary(histories["ap"]),
    }
    for history in RANGES:
        tag = f"lfp_{history}"
        table.require_current(values[f"current_0_{tag}_before"], values[f"current_{FULL_CODE}_{tag}_before"],
                              "I(255) - I(0) in the lfp range", no_current(lfp_lsb))
        figures[f"lfp_full_scale_shift_{history}_stress_lsb"] = _shift(values, FULL_CODE, tag) / lfp_lsb
        figures[f"lfp_mid_code_shift_{history}_stress_lsb"] = _shift(values, STRESS_CODE, tag) / lfp_lsb
    figures["lfp_full_scale_shift_lsb"] = worst_history(figures, "lfp_full_scale_shift_{history}_stress_lsb")
    figures["lfp_mid_code_shift_lsb"] = worst_history(figures, "lfp_mid_code_shift_{history}_stress_lsb")
    figures["lfp_stress_max_shift_mv"] = ageing.summary(histories["lfp"])["max_shift_mv"]
    return figures


if __name__ == "__main__":
    sys.exit(table.run(main, prog="ageing"))
