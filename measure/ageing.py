"""Ten-year threshold shift of every sg13_lv MOS device from its operating point at mid-code."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError
from . import table

SHIFT = 15e-3
STRESS = 0.6
CONDUCTING = 1e-9
# an off PMOS with a picovolt VGS gets a shift far below this, and is not counted as shifted
COUNTED = 1e-6
PREFIXES = ("xcore", "xdec")
QUANTITIES = ("vgs", "vds", "ids", "delvto")

_DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_(nmos|pmos))\s", re.I)
_VALUE = re.compile(r"^\s*@(n\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.I)


def threshold_shift(kind, vgs, vds, ids):
    """dVth in V. A positive result raises |Vth| on either type."""
    if kind == "pmos":
        return SHIFT * (abs(vgs) / STRESS) ** 3
    if kind == "nmos":
        # psp reports vds from whichever terminal acts as source, and abs() keeps that true for any netlist
        return SHIFT * (abs(vds) / STRESS) ** 3 if abs(ids) >= CONDUCTING else 0.0
    raise MeasureError(f"unknown device type {kind!r}")


def prefix_of(name):
    name = name.strip().lower()
    if not name.startswith("n."):
        name = "n." + name
    return name if name.endswith(".") else name + "."


def devices(listing, prefixes=PREFIXES):
    """[(name, kind)] of the sg13_lv MOS devices under the prefixes, from ngspice's 'listing e'."""
    wanted = [prefix_of(prefix) for prefix in prefixes]
    found = {}
    for line in listing.splitlines():
        match = _DEVICE.match(line)
        if match:
            name = match[1].lower()
            if any(name.startswith(prefix) for prefix in wanted):
                found[name] = match[2].lower()
    for prefix in wanted:
        if not any(name.startswith(prefix) for name in found):
            raise MeasureError(f"no sg13_lv MOS device under {prefix}")
    return sorted(found.items())


def operating_point(log):
    """{(device, quantity): value} from ngspice 'print @n.DEVICE[QUANTITY]' lines."""
    values = {}
    for number, line in enumerate(log.splitlines(), 1):
        match = _VALUE.match(line)
        if not match:
            continue
        key = match[1].lower(), match[2].lower()
        try:
            value = float(match[3])
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: not a finite number: {line.strip()!r}")
        if key in values and values[key] != value:
            raise MeasureError(f"@{key[0]}[{key[1]}] is printed twice with different values")
        values[key] = value
    return values


@dataclass
class Shift:
    device: str
    kind: str
    vgs: float
    vds: float
    ids: float
    delvto: float
    shift: float

    @property
    def new_delvto(self):
        return self.delvto + self.shift


def shifts(chosen, values):
    """A Shift for each (name, kind). Every device needs all of QUANTITIES."""
    if not chosen:
        raise MeasureError("no device to shift")
    found = []
    for name, kind in chosen:
        missing = [quantity for quantity in QUANTITIES if (name, quantity) not in values]
        if missing:
            raise MeasureError(f"{name} has no {', '.join(missing)} in the operating point")
        vgs, vds, ids, delvto = (values[name, quantity] for quantity in QUANTITIES)
        found.append(Shift(name, kind, vgs, vds, ids, delvto, threshold_shift(kind, vgs, vds, ids)))
    return found


def alter_lines(found):
    return [f"alter @{item.device}[delvto] = {item.new_delvto:.12e}" for item in found if item.shift > 0]


def shift_table(found):
    lines = ["device type vgs_v vds_v ids_a delvto_v shift_mv new_delvto_v"]
    lines += [f"{item.device} {item.kind} {item.vgs:.10e} {item.vds:.10e} {item.ids:.10e} "
              f"{item.delvto:.10e} {item.shift * 1e3:.9g} {item.new_delvto:.12e}" for item in found]
    return "\n".join(lines) + "\n"


def summary(found):
    return {
        "devices_shifted": sum(item.shift >= COUNTED for item in found),
        "max_shift_mv": max(item.shift for item in found) * 1e3,
    }


def print_lines(chosen):
    return ["print " + " ".join(f"@{name}[{quantity}]" for quantity in QUANTITIES) for name, _ in chosen]


def _text(name):
    try:
        return table.locate(name).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{name}: cannot be read ({error})") from None


def main(argv=None):
    parser = table.Parser(prog="measure.ageing", description="threshold shifts from an ngspice listing and operating point")
    parser.add_argument("listing", nargs="?", default="listing.log", help="output of 'listing e'")
    parser.add_argument("operating_point", nargs="?", default="stress.log", help="output of the print lines")
    parser.add_argument("--prefix", action="append", help="instance whose devices age, repeated (default xcore, xdec)")
    parser.add_argument("--alter", type=Path, help="write the alter lines here")
    parser.add_argument("--table", type=Path, help="write the table of shifts here")
    args = parser.parse_args(argv)

    chosen = devices(_text(args.listing), args.prefix or PREFIXES)
    found = shifts(chosen, operating_point(_text(args.operating_point)))
    if args.alter:
        args.alter.write_text("\n".join(alter_lines(found)) + "\n")
    if args.table:
        args.table.write_text(shift_table(found))
    return summary(found)


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.ageing"))
