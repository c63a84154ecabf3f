"""Measurements on the ngspice tables and logs of the wurzel-idac benches."""

NOMINAL_LSB = 100e-9
FULL_SCALE = 25.5e-6
NO_CURRENT = FULL_SCALE / 2


class MeasureError(Exception):
    """A bad or missing input. The figure it would have given is not printed."""
