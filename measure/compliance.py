"""Full-scale current change over the output range 0.2 to 0.6 V."""

import sys

from . import NOMINAL_LSB, MeasureError, no_current
from . import table

LOW = 0.2
HIGH = 0.6
SLACK = 1e-6


def compliance(rows, nominal_lsb=NOMINAL_LSB):
    voltages = [voltage for voltage, _ in rows]
    if min(voltages) > LOW + SLACK or max(voltages) < HIGH - SLACK:
        raise MeasureError(f"the output spans {min(voltages):.4g} to {max(voltages):.4g} V, "
                           f"not {LOW} to {HIGH} V")
    currents = [current for voltage, current in rows if LOW - SLACK <= voltage <= HIGH + SLACK]
    if max(currents) < no_current(nominal_lsb):
        raise MeasureError(f"no current: at most {max(currents) * 1e6:.4g} uA, "
                           f"below {no_current(nominal_lsb) * 1e6:.4g} uA")
    return {"full_scale_change_lsb": (max(currents) - min(currents)) / nominal_lsb}


def main(argv=None):
    parser = table.Parser(prog="measure.compliance", description="current change over 0.2 to 0.6 V (vout, current in A)")
    parser.add_argument("file", nargs="?", default="compliance.txt")
    parser.add_range()
    args = parser.parse_args(argv)
    return compliance(table.read(args.file, 2), table.lsb_of(args))


if __name__ == "__main__":
    sys.exit(table.run(main, prog="measure.compliance"))
