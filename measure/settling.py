"""Settling time of code steps in a transient record."""

import math
import sys

from . import NOMINAL_LSB, MeasureError, no_current
from . import table

TAIL = 0.1
MINIMUM_SAMPLES = 10


def band(nominal_lsb=NOMINAL_LSB):
    """Half the range's nominal LSB, the band a settled step stays in."""
    return nominal_lsb / 2


def _window(rows, start, stop, last):
    return [(time, current) for time, current in rows if start <= time and (time < stop or last and time <= stop)]


def _final(samples, start, stop):
    tail = [current for time, current in samples if time >= stop - TAIL * (stop - start)]
    if not tail:
        raise MeasureError(f"no sample in the last {TAIL:.0%} of {start:.4g} to {stop:.4g} s")
    return sum(tail) / len(tail)


def settling(rows, steps, nominal_lsb=NOMINAL_LSB):
    """Worst settling time of the steps to half the range's nominal LSB, in seconds."""
    if not steps:
        raise MeasureError("no step given")
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError("the steps are not in increasing order")
    times = [time for time, _ in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the record's time goes backwards")
    begin, end = times[0], times[-1]
    if steps[0] <= begin or steps[-1] >= end:
        raise MeasureError(f"the steps must lie inside the record, {begin:.4g} to {end:.4g} s")

    # the level before the first step is taken like any final value
    edges = [begin, *steps, end]
    levels, worst = [], 0.0
    for index, (start, stop) in enumerate(zip(edges, edges[1:])):
        samples = _window(rows, start, stop, last=stop == end)
        if len(samples) < MINIMUM_SAMPLES:
            raise MeasureError(f"{len(samples)} samples from {start:.4g} to {stop:.4g} s, "
                               f"at least {MINIMUM_SAMPLES} needed")
        final = _final(samples, start, stop)
        levels.append(final)
        if index == 0:
            continue

        move = abs(final - levels[-2])
        if move < no_current(nominal_lsb):
            raise MeasureError(f"no current: the step at {start:.4g} s moves {move * 1e6:.4g} uA, "
                               f"below {no_current(nominal_lsb) * 1e6:.4g} uA")
        outside = [time for time, current in samples if abs(current - final) > band(nominal_lsb)]
        worst = max(worst, outside[-1] - start if outside else 0.0)
    return worst


def _time(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def main(argv=None):
    parser = table.Parser(prog="measure.settling", description="settling to half an LSB after each code step (time, current in A)")
    parser.add_argument("file", nargs="?", default="settling.txt")
    parser.add_argument("--step", type=_time, action="append", default=[], metavar="T",
                        help="time of a code step in s, repeated in increasing order")
    parser.add_range()
    args = parser.parse_args(argv)
    rows = table.read(args.file, 2)
    return {"full_scale_settle_us": settling(rows, args.step, table.lsb_of(args)) * 1e6}


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.settling"))
