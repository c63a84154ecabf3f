"""Reading ngspice wrdata tables, and the command-line frame shared by the measures."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import NO_CURRENT, RANGES, MeasureError


def locate(name):
    path = Path(name)
    if path.is_file():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder and (Path(folder) / path).is_file():
        return Path(folder) / path
    where = f" (nor in SIGNOFF_DIR {folder})" if folder and not path.is_absolute() else ""
    raise MeasureError(f"{name}: no such file{where}")


def _number(word):
    # float() also takes "1_0", which ngspice never writes
    if "_" in word:
        return None
    try:
        return float(word)
    except ValueError:
        return None


def read(name, columns, comment=None):
    """Rows of floats from a wrdata table. Only the first line may be a header of names.
    Lines that start with comment, when given, are skipped."""
    path = locate(name)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = []
    seen_line = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or comment and words[0].startswith(comment):
            continue
        values = [_number(word) for word in words]
        if not seen_line and all(value is None for value in values):
            seen_line = True
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: header has {len(words)} names, {columns} expected")
            continue
        seen_line = True
        if any(value is None for value in values):
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def codes(rows, source="table"):
    """{code: current} from rows of (code, current), each code an integer 0..255 given once."""
    currents = {}
    for value, current in rows:
        code = round(value)
        if abs(value - code) > 0.01:
            raise MeasureError(f"{source}: code {value!r} is not an integer")
        if not 0 <= code <= 255:
            raise MeasureError(f"{source}: code {code} is outside 0..255")
        if code in currents:
            raise MeasureError(f"{source}: code {code} appears twice")
        currents[code] = current
    return currents


def require_current(low, high, what="I(255) - I(0)", minimum=NO_CURRENT):
    if not high - low >= minimum:
        raise MeasureError(f"no current: {what} is {(high - low) * 1e6:.4g} uA, "
                           f"below {minimum * 1e6:.4g} uA")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")

    def add_range(self):
        """--range ap or lfp, read back as the range's nominal LSB in A."""
        self.add_argument("--range", choices=sorted(RANGES), default="ap",
                          help="the DAC's range, which sets the nominal LSB (default ap)")


def lsb_of(args):
    return RANGES[args.range]


def run(measure, argv=None, prog=None):
    """Print measure(argv)'s figures as 'name = number', or the reason for none and exit 1."""
    prog = prog or Path(sys.argv[0]).stem
    try:
        figures = measure(argv)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"not a finite figure: {', '.join(bad)}")
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0
