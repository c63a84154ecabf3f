"""Measurements on the ngspice tables and logs of the wurzel-idac benches."""

NOMINAL_LSB = 100e-9
FULL_SCALE = 25.5e-6
NO_CURRENT = FULL_SCALE / 2

# nominal LSB of each range; the local-field-potential range sources a tenth on the same code
RANGES = {"ap": NOMINAL_LSB, "lfp": NOMINAL_LSB / 10}


def no_current(lsb=NOMINAL_LSB):
    """Half the range's full scale, below which a measure finds no current."""
    return 255 * lsb / 2


class MeasureError(Exception):
    """A bad or missing input. The figure it would have given is not printed."""
