"""DNL, INL and full scale of a 256-code DC transfer."""

import sys

from . import NOMINAL_LSB, MeasureError, no_current
from . import sequence, table


def profile(currents, nominal_lsb=NOMINAL_LSB):
    """(lsb, {code: DNL}, {code: INL}) against the endpoint line, in endpoint LSB."""
    missing = [code for code in range(256) if code not in currents]
    if missing:
        shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
        raise MeasureError(f"{len(missing)} codes missing: {shown}")
    table.require_current(currents[0], currents[255], minimum=no_current(nominal_lsb))

    lsb = (currents[255] - currents[0]) / 255
    dnl = {code: (currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 256)}
    inl = {code: (currents[code] - currents[0]) / lsb - code for code in range(256)}
    return lsb, dnl, inl


def linearity(currents, nominal_lsb=NOMINAL_LSB):
    _, dnl, inl = profile(currents, nominal_lsb)
    return {
        "dnl_max_lsb": max(map(abs, dnl.values())),
        "inl_max_lsb": max(map(abs, inl.values())),
        "full_scale_ua": currents[255] * 1e6,
    }


def main(argv=None):
    parser = table.Parser(prog="measure.linearity", description="DNL and INL of a code sweep (code, current in A)")
    parser.add_argument("file", nargs="?", default="transfer.txt")
    parser.add_argument("--schedule", metavar="TABLE",
                        help="code windows (code, start s, end s), which make the file a record of time and current, "
                             "read at each window's end")
    parser.add_range()
    args = parser.parse_args(argv)
    rows = table.read(args.file, 2)
    if args.schedule:
        rows = sequence.ends(rows, sequence.schedule(args.schedule))
    return linearity(table.codes(rows, args.file), table.lsb_of(args))


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.linearity"))
