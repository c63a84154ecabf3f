"""Full-scale current change over the output range 0.2 to 0.6 V."""

import sys

from . import NO_CURRENT, NOMINAL_LSB, MeasureError
from . import table

LOW = 0.2
HIGH = 0.6
SLACK = 1e-6


def compliance(rows):
    voltages = [voltage for voltage, _ in rows]
    if min(voltages) > LOW + SLACK or max(voltages) < HIGH - SLACK:
        raise MeasureError(f"the output spans {min(voltages):.4g} to {max(voltages):.4g} V, "
                           f"not {LOW} to {HIGH} V")
    currents = [current for voltage, current in rows if LOW - SLACK <= voltage <= HIGH + SLACK]
    if max(currents) < NO_CURRENT:
        raise MeasureError(f"no current: at most {max(currents) * 1e6:.4g} uA, "
                           f"below {NO_CURRENT * 1e6:.4g} uA")
    return {"full_scale_change_lsb": (max(currents) - min(currents)) / NOMINAL_LSB}


def main(argv=None):
    parser = table.Parser(prog="measure.compliance", description="current change over 0.2 to 0.6 V (vout, current in A)")
    parser.add_argument("file", nargs="?", default="compliance.txt")
    args = parser.parse_args(argv)
    return compliance(table.read(args.file, 2))


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.compliance"))
