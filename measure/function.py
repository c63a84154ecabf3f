"""Worst error of a code sequence against its own endpoint line, in nominal LSB."""

import sys

from . import NOMINAL_LSB, MeasureError, no_current
from . import sequence, table


def function(currents, nominal_lsb=NOMINAL_LSB):
    if len(currents) < 3:
        raise MeasureError(f"{len(currents)} codes, at least 3 needed")
    for end in (0, 255):
        if end not in currents:
            raise MeasureError(f"code {end} is missing")
    low, high = currents[0], currents[255]
    table.require_current(low, high, minimum=no_current(nominal_lsb))

    errors = [(current - (low + code * (high - low) / 255)) / nominal_lsb for code, current in currents.items()]
    return {
        "worst_error_lsb": max(map(abs, errors)),
        "full_scale_ua": high * 1e6,
    }


def reset_error(rows, start, end, low, nominal_lsb=NOMINAL_LSB):
    """Worst departure from the code-0 current of the record's samples from start to the first write at end,
    in nominal LSB, so the output must stay at code 0 while reset holds and after its release."""
    if not start < end:
        raise MeasureError(f"the reset check from {start:.6g} s to {end:.6g} s is empty")
    held = [current for time, current in rows if start <= time < end]
    if len(held) < sequence.MINIMUM_SAMPLES:
        raise MeasureError(f"{len(held)} samples from {start:.6g} s to the first write at {end:.6g} s, "
                           f"at least {sequence.MINIMUM_SAMPLES} needed")
    return max(abs(current - low) for current in held) / nominal_lsb


def main(argv=None):
    parser = table.Parser(prog="measure.function", description="error of each code against the endpoint line (code, current in A)")
    parser.add_argument("file", nargs="?", default="function.txt")
    parser.add_argument("--schedule", metavar="TABLE",
                        help="code windows (code, start s, end s), which make the file a record of time and current")
    parser.add_argument("--reset-from", metavar="SECONDS", type=float,
                        help="the output must hold code 0 from this time up to the first write, "
                             "and the first window must hold code 0")
    parser.add_argument("--reset-to", metavar="SECONDS", type=float,
                        help="the first write, which ends the reset check; by default the end of the first window, "
                             "and never later")
    parser.add_range()
    args = parser.parse_args(argv)
    lsb = table.lsb_of(args)
    record = table.read(args.file, 2)
    if args.reset_from is not None and not args.schedule:
        raise MeasureError("--reset-from needs --schedule")
    if args.reset_to is not None and args.reset_from is None:
        raise MeasureError("--reset-to needs --reset-from")
    if not args.schedule:
        return function(table.codes(record, args.file), lsb)

    windows = sequence.schedule(args.schedule)
    readings = sequence.readings(record, windows)
    figures = function(table.codes(readings, args.file), lsb)
    if args.reset_from is not None:
        (code, low), first_end = readings[0], windows[0][2]
        if code != 0:
            raise MeasureError(f"the first window holds code {code}, not the reset's code 0")
        first_write = first_end if args.reset_to is None else args.reset_to
        if first_write > first_end:
            raise MeasureError(f"the reset check ends at {first_write:.6g} s, after the first window "
                               f"ends at {first_end:.6g} s")
        figures["reset_error_lsb"] = reset_error(record, args.reset_from, first_write, low, lsb)
        figures["worst_error_lsb"] = max(figures["worst_error_lsb"], figures["reset_error_lsb"])
    return figures


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.function"))
