"""Code readings of a transient record: the mean current at the end of each code's window."""

from . import MeasureError
from . import table

TAIL = 0.1
MINIMUM_SAMPLES = 10


def schedule(name):
    """[(code, start, end)] from a table of code windows, '#' lines skipped."""
    windows = []
    for value, start, end in table.read(name, 3, comment="#"):
        code = round(value)
        if abs(value - code) > 0.01 or not 0 <= code <= 255:
            raise MeasureError(f"{name}: code {value!r} is not an integer in 0..255")
        windows.append((code, start, end))
    return windows


def readings(rows, windows):
    """[[code, current]], the current averaged over the samples in the last TAIL of each window."""
    if not windows:
        raise MeasureError("no code window")
    times = [time for time, _ in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the record's time goes backwards")

    found = []
    previous_end = times[0]
    for code, start, end in windows:
        where = f"code {code} window {start:.6g} to {end:.6g} s"
        if not start < end:
            raise MeasureError(f"{where} is empty")
        if start < previous_end:
            raise MeasureError(f"{where} starts before the record or the previous window ends")
        if end > times[-1]:
            raise MeasureError(f"{where} ends after the record, at {times[-1]:.6g} s")
        previous_end = end

        begin = end - TAIL * (end - start)
        tail = [current for time, current in rows if begin <= time <= end]
        if len(tail) < MINIMUM_SAMPLES:
            raise MeasureError(f"{where}: {len(tail)} samples from {begin:.6g} s, at least {MINIMUM_SAMPLES} needed")
        found.append([code, sum(tail) / len(tail)])
    return found
