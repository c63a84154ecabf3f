"""Worst error of a code sequence against its own endpoint line, in nominal LSB."""

import sys

from . import NOMINAL_LSB, MeasureError
from . import sequence, table


def function(currents):
    if len(currents) < 3:
        raise MeasureError(f"{len(currents)} codes, at least 3 needed")
    for end in (0, 255):
        if end not in currents:
            raise MeasureError(f"code {end} is missing")
    low, high = currents[0], currents[255]
    table.require_current(low, high)

    errors = [(current - (low + code * (high - low) / 255)) / NOMINAL_LSB for code, current in currents.items()]
    return {
        "worst_error_lsb": max(map(abs, errors)),
        "full_scale_ua": high * 1e6,
    }


def main(argv=None):
    parser = table.Parser(prog="measure.function", description="error of each code against the endpoint line (code, current in A)")
    parser.add_argument("file", nargs="?", default="function.txt")
    parser.add_argument("--schedule", metavar="TABLE",
                        help="code windows (code, start s, end s), which make the file a record of time and current")
    args = parser.parse_args(argv)
    rows = table.read(args.file, 2)
    if args.schedule:
        rows = sequence.readings(rows, sequence.schedule(args.schedule))
    return function(table.codes(rows, args.file))


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.function"))
