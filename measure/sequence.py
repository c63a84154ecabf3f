"""Code readings of a transient record: the mean current at the end of each code's window."""

from . import MeasureError
from . import table

TAIL = 0.1
MINIMUM_SAMPLES = 10
END_MATCH = 1e-9


def schedule(name):
    """[(code, start, end)] from a table of code windows, '#' lines skipped."""
    windows = []
    for value, start, end in table.read(name, 3, comment="#"):
        code = round(value)
        if abs(value - code) > 0.01 or not 0 <= code <= 255:
            raise MeasureError(f"{name}: code {value!r} is not an integer in 0..255")
        windows.append((code, start, end))
    return windows


def _checked(rows, windows, slack=0.0):
    if not windows:
        raise MeasureError("no code window")
    times = [time for time, _ in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the record's time goes backwards")
    previous_end = times[0]
    for code, start, end in windows:
        where = f"code {code} window {start:.6g} to {end:.6g} s"
        if not start < end:
            raise MeasureError(f"{where} is empty")
        if start < previous_end:
            raise MeasureError(f"{where} starts before the record or the previous window ends")
        if end > times[-1] * (1 + slack):
            raise MeasureError(f"{where} ends after the record, at {times[-1]:.6g} s")
        previous_end = end


def ends(rows, windows):
    """[[code, current]], each the sample taken exactly at its window's end, where the deck's next edge
    puts a breakpoint. A window must also hold samples of its own before its end."""
    _checked(rows, windows, END_MATCH)
    found = []
    for code, start, end in windows:
        where = f"code {code} window {start:.6g} to {end:.6g} s"
        inside = [(time, current) for time, current in rows if start < time <= end * (1 + END_MATCH)]
        if len(inside) < 2:
            raise MeasureError(f"{where}: {len(inside)} samples, at least 2 needed")
        time, current = inside[-1]
        if abs(time - end) > END_MATCH * end:
            raise MeasureError(f"{where}: no sample at its end, the last is at {time:.9g} s")
        found.append([code, current])
    return found


def readings(rows, windows):
    """[[code, current]], the current averaged over the samples in the last TAIL of each window."""
    _checked(rows, windows)
    found = []
    for code, start, end in windows:
        where = f"code {code} window {start:.6g} to {end:.6g} s"
        begin = end - TAIL * (end - start)
        tail = [current for time, current in rows if begin <= time <= end]
        if len(tail) < MINIMUM_SAMPLES:
            raise MeasureError(f"{where}: {len(tail)} samples from {begin:.6g} s, at least {MINIMUM_SAMPLES} needed")
        found.append([code, sum(tail) / len(tail)])
    return found
