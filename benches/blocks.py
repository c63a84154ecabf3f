"""Block runs of the DAC's transistors and the real-number model over them: line currents from the output switches
and output conductance from operating points with the output forced, each code's output voltage from the sample's
own load."""

import importlib.util
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import RANGES as RANGE_LSB  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import linearity, ngspice, table  # noqa: E402

# loaded by path, since the model folder's name would take this one's
_spec = importlib.util.spec_from_file_location("population", ROOT / "model" / "population.py")
population = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(population)
_spec = importlib.util.spec_from_file_location("gen_codes", ROOT / "benches" / "gen_codes.py")
gen_codes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_codes)


class Range:
    def __init__(self, name, deck, prefix, pin, diode, gain):
        self.name = name
        self.deck = deck
        self.prefix = prefix
        self.pin = pin
        self.diode = diode
        self.gain = gain
        self.lsb = RANGE_LSB[name]


# staircase deck, parameter prefix, the range pin's source if the bench drives it, a diode unit's source and
# cascode nodes, and the ideal gain over the pin current
RANGES = {
    "ap": Range("ap", ROOT / "benches" / "linearity.spice", "", None, ("n1_mirror", "cellm"), 25.5),
    "lfp": Range("lfp", ROOT / "benches" / "lfp_linearity.spice", "lfp_", "vlfppin", ("n1_lfp", "celll"), 2.55),
}
PIN_NODE = "lfppin"
PIN_HIGH = 0.9

VREF = 0.4
VOUT_LOW = 0.2
VOUT_HIGH = 0.6
LINES = gen_codes.LINES
BITS = gen_codes.BITS
FULL_CODE = 255
OUTPUT = "load"
CURRENT = "i(vmeas)"
PARAMETER_FILE = population.PARAMETER_FILE
VOLTAGE_FILE = population.VOLTAGE_FILE
FORCING = 1e-3
RELEASED = 1e15

# every line's current is its output switch's channel current with the line on, less the same with every line off:
# the bits from code 15 and the segments from code 240, so that full scale and the codes that mix bits and segments
# are operating points of their own, held against the model's sum of their lines
LINE_CODES = (15, 240)
MIXED_CODES = (127, 128, 239)
SWITCH = "@n.xcore.xsw{line}.xmso.nsg13_lv_pmos[ids]"

# in LSB of the range: an operating point whose switch currents do not add up to its output, a sum or a mixed
# code further from the model, or full scale on the load further from it, voids the run
SWITCH_LIMIT = 0.05
SUM_LIMIT = 0.05
MIXED_LIMIT = 0.05

# the load's curve at code 0, swept with the output forced; it must reach above full scale
LOAD_SWEEP = (0.0, 0.9, 0.02)
FULL_SCALE_SWEEP = "full_scale_sweep.txt"
LOAD_SWEEP_FILE = "load_sweep.txt"

# each code's output voltage is solved with the model through the load, which moves the current by parts per
# million, so three passes settle it in every run so far
PASSES = 4
SETTLED = 1e-6

# every operating point starts from scratch: dynamic gmin stepping straight away, in coarser steps, took a third
# less time than a first full Newton attempt and the default steps, with the same currents to a few parts in 1e6
OP_OPTIONS = "option noopiter gminfactor=100"

_BLOCK = re.compile(r"^\s*block_(\d+)_(\d+)mv\s*=\s*(\S+)\s*$", re.I)
_SWITCH = re.compile(r"^\s*switch_(\d+)_(\d+)\s*=\s*(\S+)\s*$", re.I)
_PIN = re.compile(r"^\s*pin_(\w+)\s*=\s*(\S+)\s*$", re.I)
_LOADED = re.compile(r"^\s*loaded_(\w+)\s*=\s*(\S+)\s*$", re.I)
_CODES = re.compile(r"^\.include\s+\"?(\S+?)_codes\.spice\"?\s*$", re.I)


def units(line):
    return 1 << line if line < BITS else 16


def on_code(line):
    """The operating point whose switch current gives this line: code 15 for a bit, code 240 for a segment."""
    if not 0 <= line < LINES:
        raise MeasureError(f"no line {line}")
    return LINE_CODES[line >= BITS]


def millivolts(volts):
    return round(volts * 1000)


def operating_points():
    """Codes of the single operating points at vref. Full scale comes from the sweep of the forcing source."""
    return sorted({0, *LINE_CODES, *MIXED_CODES})


def block_runs():
    """(code, output voltage) of every reading of the output current."""
    runs = [(code, VREF) for code in operating_points()]
    return runs + [(0, VOUT_LOW), (0, VOUT_HIGH)] + [(FULL_CODE, vout) for vout in (VOUT_LOW, VREF, VOUT_HIGH)]


def switch_name(code, line):
    return f"switch_{code}_{line}"


def block_name(code, vout):
    return f"block_{code}_{millivolts(vout)}mv"


def _number(line, what):
    try:
        value = float(line.split("=", 1)[1])
    except (IndexError, ValueError):
        raise MeasureError(f"{what} {line.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} {line.strip()!r} is not a finite number")
    return value


def _code_key(match):
    return int(match[1]), int(match[2])


def _name_key(match):
    return match[1]


def _readings(text, pattern, what, key=_code_key):
    """{key: value} of the printed lines that match pattern, each key once."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        if key(match) in found:
            raise MeasureError(f"{what} {key(match)!r} is printed twice")
        found[key(match)] = _number(line, what)
    return found


def read_blocks(text):
    """{(code, millivolts): current} from the printed output readings."""
    return _readings(text, _BLOCK, "block reading of code and millivolts")


def read_switches(text):
    """{(code, line): current} from the printed switch readings."""
    return _readings(text, _SWITCH, "switch reading of code and line")


def read_sweep(path, vectors):
    """[[voltage, value, ...]] of a wrdata table of a forcing sweep, one sweep column and one of each vector."""
    rows = table.read(path, 2 * vectors)
    for row in rows:
        if any(abs(row[2 * index] - row[0]) > 1e-9 for index in range(vectors)):
            raise MeasureError(f"{path}: the sweep columns differ in row {row}")
    return [[row[0]] + row[1::2] for row in rows]


def sweep_readings(rows, code, source, voltages=(VOUT_LOW, VREF, VOUT_HIGH)):
    """{(code, millivolts): current} at the given output voltages of a sweep at one code."""
    found = {}
    for vout in voltages:
        near = [row[1] for row in rows if abs(row[0] - vout) < 1e-6]
        if len(near) != 1:
            raise MeasureError(f"{source}: {len(near)} rows at {vout:g} V, one expected")
        found[(code, millivolts(vout))] = near[0]
    return found


def reading(blocks, code, vout):
    key = code, millivolts(vout)
    if key not in blocks:
        raise MeasureError(f"no block reading of code {code} at {vout:g} V")
    return blocks[key]


def switch(switches, code, line):
    if (code, line) not in switches:
        raise MeasureError(f"no switch reading of line {line} at code {code}")
    return switches[(code, line)]


def parameters(blocks, switches, vref=VREF, low=VOUT_LOW, high=VOUT_HIGH):
    """The model's parameters from the block readings, in the order of its parameter file."""
    if not high > low:
        raise MeasureError(f"the output voltages {low:g} and {high:g} V must rise")
    found = {"vref": vref, "zero_current": reading(blocks, 0, vref)}

    # the code 0 leakage is the model's constant, so its slope is taken out of the full-scale one
    full = reading(blocks, FULL_CODE, high) - reading(blocks, FULL_CODE, low)
    empty = reading(blocks, 0, high) - reading(blocks, 0, low)
    found["unit_conductance"] = (full - empty) / (high - low) / FULL_CODE

    for line in range(LINES):
        found[f"line{line}"] = switch(switches, on_code(line), line) - switch(switches, 0, line)
    return found


def parameter_text(found, prefix=""):
    return "".join(f"{prefix}{name} {value:.12e}\n" for name, value in found.items())


def at_vref(found, code):
    """The model's current of a code at vref, the sum of its lines and the code 0 current."""
    return found["zero_current"] + sum(found[f"line{line}"] for line in range(LINES) if gen_codes.line_level(code, line))


def switch_error(blocks, switches, lsb):
    """Worst difference, in LSB of the range, between an operating point's output current and its switches' sum.
    Beyond its limit the switch readings are not the output's and the run is void."""
    errors = {}
    for code in operating_points():
        total = sum(switch(switches, code, line) for line in range(LINES))
        errors[code] = (reading(blocks, code, VREF) - total) / lsb
    worst = max(errors, key=lambda code: abs(errors[code]))
    if not abs(errors[worst]) <= SWITCH_LIMIT:
        raise MeasureError(f"the switch currents of code {worst} miss its output current by {errors[worst]:.4g} LSB, "
                           f"more than {SWITCH_LIMIT:g}")
    return abs(errors[worst])


def block_checks(found, blocks, lsb):
    """(sum error, worst mixed-code error) in LSB of the range. The first is code 255 as the model builds it less
    its block reading, the second the same for the mixed codes. Either beyond its limit voids the run."""
    vref = found["vref"]
    sum_error = (at_vref(found, FULL_CODE) - reading(blocks, FULL_CODE, vref)) / lsb
    if not abs(sum_error) <= SUM_LIMIT:
        raise MeasureError(f"code {FULL_CODE} differs from the sum of its lines by {sum_error:.4g} LSB, "
                           f"more than {SUM_LIMIT:g}")
    mixed = {code: (at_vref(found, code) - reading(blocks, code, vref)) / lsb for code in MIXED_CODES}
    worst = max(mixed, key=lambda code: abs(mixed[code]))
    if not abs(mixed[worst]) <= MIXED_LIMIT:
        raise MeasureError(f"code {worst} misses the model by {mixed[worst]:.4g} LSB, more than {MIXED_LIMIT:g}")
    return abs(sum_error), abs(mixed[worst])


class LoadCurve:
    """The load's voltage against its current, from a sweep of the forcing source at code 0. Rows are
    [forced voltage, DAC current, forcing source's current, load voltage]; the load carries the DAC current less
    the forcing source's."""

    def __init__(self, rows, source="load sweep"):
        points = sorted((vout, dac - forcing) for _, dac, forcing, vout in rows)
        if len(points) < 3:
            raise MeasureError(f"{source}: {len(points)} points, at least 3 needed")

        # near 0 V the load carries nothing and the difference is the solver's noise, so the curve is used from
        # the last point where it did not rise
        start = 0
        for index in range(1, len(points)):
            if not points[index][1] > points[index - 1][1]:
                start = index
        self.points = points[start:]
        if len(self.points) < 3:
            raise MeasureError(f"{source}: the load's current rises over {len(self.points)} points only")
        self.source = source

    def voltage(self, current):
        low, high = self.points[0], self.points[-1]
        if not low[1] <= current <= high[1]:
            raise MeasureError(f"{self.source}: {current:.6g} A is outside the swept {low[1]:.6g} to {high[1]:.6g} A")
        for (v1, i1), (v2, i2) in zip(self.points, self.points[1:]):
            if i1 <= current <= i2:
                return v1 + (v2 - v1) * (current - i1) / (i2 - i1)
        raise MeasureError(f"{self.source}: no segment holds {current:.6g} A")


def voltage_text(voltages):
    return "".join(f"{code} {voltages[code]:.12e}\n" for code in range(256))


def run_model(folder, lfp=False):
    """{code: current} of the model in Icarus, from the parameter file and the output voltage table in folder.
    It is the population's driver with one sample."""
    voltages = population.read_voltages(folder / VOLTAGE_FILE)
    return population.run_population(folder, [folder / PARAMETER_FILE], voltages, lfp)[0]


def solve(folder, curve, lfp=False, passes=PASSES):
    """({code: current}, {code: output voltage}) of the model with each code driving the load. Code 0 has no line
    on, so its current holds no output term and it takes the voltage of the load's current at that code."""
    voltages = {code: VREF for code in range(256)}
    previous = None
    for _ in range(passes):
        (folder / VOLTAGE_FILE).write_text(voltage_text(voltages))
        currents = run_model(folder, lfp)
        if previous is not None and max(abs(currents[code] - previous[code]) for code in range(256)) <= \
                SETTLED * abs(currents[FULL_CODE]) / FULL_CODE:
            return currents, voltages
        previous = currents
        voltages = {code: curve.voltage(max(currents[code], curve.points[0][1])) if code == 0
                    else curve.voltage(currents[code]) for code in range(256)}
    raise MeasureError(f"the output voltages did not settle in {passes} passes of the model")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def staircase(deck):
    """(netlist lines, tran line) of a linearity deck, with $ROOT resolved."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: cannot be read ({error})") from None
    netlist, control, tran = [], False, None
    for line in text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control and word.startswith("tran "):
            tran = line.strip()
        elif not control and word and not word.startswith("*") and word != ".end":
            netlist.append(line.replace("$ROOT", str(ROOT)))
    if tran is None or not any(line.lower().startswith(".include") for line in netlist):
        raise MeasureError(f"{deck}: no netlist or no tran line")
    return netlist, tran


def schedule_of(netlist, deck):
    """The code schedule that gen_codes.py typed out beside the code sources the deck includes."""
    found = [Path(match[1] + "_schedule.txt") for match in (_CODES.match(line.strip()) for line in netlist) if match]
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} code sources included, one expected")
    return found[0]


def pin_runs():
    """Names of the runs in which the range pin is read."""
    return [block_name(code, VREF) for code in operating_points()] + ["full_scale_sweep", "load_sweep", "loaded"]


def check_pin(text, vdd, runs):
    """Fails unless the printed range pin readings show the pin high in every named run."""
    found = _readings(text, _PIN, "range pin reading of the run", _name_key)
    for name in runs:
        if name not in found:
            raise MeasureError(f"no range pin reading of the {name} run")
        if not found[name] >= PIN_HIGH * vdd:
            raise MeasureError(f"the range pin is at {found[name]:g} V in the {name} run, not high")


def line_commands(code, vdd):
    """The staircase's on-line sources set to a code, as the decoder would drive them."""
    return [f"alter vline{line} dc={vdd if gen_codes.line_level(code, line) else 0}" for line in range(LINES)]


def _pin(name, pin):
    return [f"let pin_{name} = vecmin(v({PIN_NODE}))", f"print pin_{name}"] if pin else []


def block_commands(vdd, dac_range):
    """The control lines of the block runs: operating points with the output forced, full scale and the load
    swept with the forcing source, and full scale on the load."""
    pin = dac_range.pin
    diode, cascode = dac_range.diode
    lines = [OP_OPTIONS] + ([f"alter {pin} dc={vdd}"] if pin else [])

    lines.append(f"alter rforce {FORCING}")
    lines.append(f"alter vforce dc={VREF}")
    for code in operating_points():
        name = block_name(code, VREF)
        switches = [switch_name(code, line) for line in range(LINES)]
        lines += [*line_commands(code, vdd), "op", f"let {name} = {CURRENT}", f"print {name}",
                  *(f"let {switch_name(code, line)} = {SWITCH.format(line=line)}" for line in range(LINES)),
                  f"print {' '.join(switches)}", *_pin(name, pin)]

    lines += [*line_commands(FULL_CODE, vdd), f"dc vforce {VOUT_LOW} {VOUT_HIGH} {VREF - VOUT_LOW}",
              f"wrdata {FULL_SCALE_SWEEP} {CURRENT}", *_pin("full_scale_sweep", pin)]
    lines += [*line_commands(0, vdd), "dc vforce {} {} {}".format(*LOAD_SWEEP),
              f"wrdata {LOAD_SWEEP_FILE} {CURRENT} i(vforce) v({OUTPUT})", *_pin("load_sweep", pin)]

    # full scale on the load, the forcing source let go
    lines += [f"alter rforce {RELEASED}", *line_commands(FULL_CODE, vdd), "op",
              f"let loaded_current = {CURRENT}", f"let loaded_vout = v({OUTPUT})",
              "let loaded_pin_current = i(vref)",
              f"let loaded_vsd1_diode = v(vdd) - v(xcore.xarray.{diode})",
              f"let loaded_vsd2_diode = v(xcore.xarray.{diode}) - v(xcore.{cascode})",
              "let loaded_vsd1_array = v(vdd) - v(xcore.xarray.n1_array)",
              "let loaded_vsd2_array = v(xcore.xarray.n1_array) - v(xcore.cell18)",
              "print loaded_current loaded_vout loaded_pin_current",
              "print loaded_vsd1_diode loaded_vsd2_diode loaded_vsd1_array loaded_vsd2_array", *_pin("loaded", pin)]
    return lines


def saved(dac_range):
    diode, cascode = dac_range.diode
    nodes = [CURRENT, f"v({OUTPUT})", "i(vforce)", "i(vref)", "v(vdd)", f"v(xcore.xarray.{diode})",
             f"v(xcore.{cascode})", "v(xcore.xarray.n1_array)", "v(xcore.cell18)"]
    return nodes + ([f"v({PIN_NODE})"] if dac_range.pin else [])


def read_loaded(text):
    """{name: value} of the full-scale operating point on the load."""
    found = _readings(text, _LOADED, "full-scale reading on the load", _name_key)
    names = ["current", "vout", "pin_current", "vsd1_diode", "vsd2_diode", "vsd1_array", "vsd2_array"]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no full-scale reading on the load of {', '.join(missing)}")
    return found


def clear(folder):
    """Removes what an earlier run of the bench left in folder, so that no reading is taken from it."""
    for name in ("transfer.txt", "output.txt", PARAMETER_FILE, VOLTAGE_FILE, FULL_SCALE_SWEEP, LOAD_SWEEP_FILE):
        (folder / name).unlink(missing_ok=True)


def simulate(folder, includes, netlist, lines, name="blocks"):
    control = "\n".join(["set num_threads=1", *lines, "quit"])
    # the forcing source goes through a resistor, since ngspice can alter a resistor but cannot remove a source
    forcing = f"rforce {OUTPUT} force {RELEASED}\nvforce force 0 {VREF}"
    return ngspice.run(folder, name, f"* {name}: block runs of the dac\n{includes}\n" + "\n".join(netlist)
                       + f"\n{forcing}\n.control\n{control}\n.endc\n.end\n")


def inputs(deck):
    """(include lines, netlist lines, tran line, vdd) from the sign-off's settings and a linearity deck."""
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    paths = [Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    netlist, tran = staircase(deck)
    includes = "\n".join(f'.include "{path.resolve()}"' for path in paths)
    return includes, netlist, tran, vdd


def evaluate(folder, printed, dac_range, vdd):
    """Parameters, checks and the model's transfer on the load, from a block run's output in folder."""
    if dac_range.pin:
        check_pin(printed, vdd, pin_runs())
    blocks = read_blocks(printed)
    switches = read_switches(printed)
    blocks.update(sweep_readings(read_sweep(folder / FULL_SCALE_SWEEP, 1), FULL_CODE, FULL_SCALE_SWEEP))
    load_rows = read_sweep(folder / LOAD_SWEEP_FILE, 3)
    blocks.update(sweep_readings(load_rows, 0, LOAD_SWEEP_FILE, (VOUT_LOW, VOUT_HIGH)))
    curve = LoadCurve(load_rows, LOAD_SWEEP_FILE)
    loaded = read_loaded(printed)

    found = parameters(blocks, switches)
    kirchhoff = switch_error(blocks, switches, dac_range.lsb)
    sum_error, mixed_error = block_checks(found, blocks, dac_range.lsb)
    (folder / PARAMETER_FILE).write_text(parameter_text(found, dac_range.prefix))
    currents, voltages = solve(folder, curve, dac_range.name == "lfp")

    # full scale on the load against the model at the voltage it solved
    load_error = (currents[FULL_CODE] - loaded["current"]) / dac_range.lsb
    if not abs(load_error) <= SUM_LIMIT:
        raise MeasureError(f"full scale on the load misses the model by {load_error:.4g} LSB, more than {SUM_LIMIT:g}")
    if not abs(loaded["pin_current"]) > 0:
        raise MeasureError("no current in the iref pin at full scale")
    gain = loaded["current"] / loaded["pin_current"]
    figures = {
        "switch_error_lsb": kirchhoff,
        "sum_error_lsb": sum_error,
        "mixed_error_lsb": mixed_error,
        "load_error_lsb": abs(load_error),
        "full_scale_over_iref": gain,
        "gain_error_pct": 100 * (gain / dac_range.gain - 1),
        "full_scale_vout_v": loaded["vout"],
        **{f"{name}_v": loaded[name] for name in ("vsd1_diode", "vsd2_diode", "vsd1_array", "vsd2_array")},
    }
    return currents, voltages, figures


def model_figures(currents, dac_range):
    return linearity.linearity(currents, dac_range.lsb)
