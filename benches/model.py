#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters, and the model is held to the transistors'
256-code staircase of the same sample, in the action-potential range or the LFP range."""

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
from measure import linearity, ngspice, sequence, table  # noqa: E402

# loaded by path, since this script's own name would take the model folder's
_spec = importlib.util.spec_from_file_location("population", ROOT / "model" / "population.py")
population = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(population)
_spec = importlib.util.spec_from_file_location("gen_codes", ROOT / "benches" / "gen_codes.py")
gen_codes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_codes)

# staircase deck, parameter prefix and the range pin's source, if the bench drives it
RANGES = {
    "ap": (ROOT / "benches" / "linearity.spice", "", None),
    "lfp": (ROOT / "benches" / "lfp_linearity.spice", "lfp_", "vlfppin"),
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
FORCING = 1e-3
RELEASED = 1e15

_BLOCK = re.compile(r"^\s*block_(\d+)_(\d+)mv\s*=\s*(\S+)\s*$", re.I)
_PIN = re.compile(r"^\s*pin_(\w+)\s*=\s*(\S+)\s*$", re.I)
_CODES = re.compile(r"^\.include\s+\"?(\S+?)_codes\.spice\"?\s*$", re.I)


def units(line):
    return 1 << line if line < BITS else 16


def line_codes(line):
    """(code, code) whose currents differ by exactly this line: a bit alone against code 0, a segment against the
    thermometer count below it."""
    if not 0 <= line < LINES:
        raise MeasureError(f"no line {line}")
    if line < BITS:
        return 1 << line, 0
    segment = line - BITS
    return 16 * (segment + 1), 16 * segment


def millivolts(volts):
    return round(volts * 1000)


def block_runs(vref=VREF, low=VOUT_LOW, high=VOUT_HIGH):
    """(code, output voltage) of every operating point the parameters need. Code 255 at vref only checks that
    the lines add up."""
    codes = sorted({code for line in range(LINES) for code in line_codes(line)} | {FULL_CODE})
    runs = [(code, vref) for code in codes]
    return runs + [(code, vout) for vout in (low, high) for code in (0, FULL_CODE)]


def block_name(code, vout):
    return f"block_{code}_{millivolts(vout)}mv"


def read_blocks(text):
    """{(code, millivolts): current} from the printed block readings."""
    found = {}
    for line in text.splitlines():
        match = _BLOCK.match(line)
        if not match:
            continue
        key = int(match[1]), int(match[2])
        if key in found:
            raise MeasureError(f"block reading of code {key[0]} at {key[1]} mV is printed twice")
        try:
            value = float(match[3])
        except ValueError:
            raise MeasureError(f"block reading {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"block reading {line.strip()!r} is not a finite number")
        found[key] = value
    return found


def parameters(blocks, vref=VREF, low=VOUT_LOW, high=VOUT_HIGH):
    """The model's parameters from the block readings, in the order of its parameter file."""
    def reading(code, vout):
        key = code, millivolts(vout)
        if key not in blocks:
            raise MeasureError(f"no block reading of code {code} at {vout:g} V")
        return blocks[key]

    if not high > low:
        raise MeasureError(f"the output voltages {low:g} and {high:g} V must rise")
    found = {"vref": vref, "zero_current": reading(0, vref)}

    # the code 0 leakage is the model's constant, so its slope is taken out of the full-scale one
    slope = ((reading(FULL_CODE, high) - reading(0, high)) - (reading(FULL_CODE, low) - reading(0, low))) / (high - low)
    found["unit_conductance"] = slope / FULL_CODE

    for line in range(LINES):
        on, off = line_codes(line)
        found[f"line{line}"] = reading(on, vref) - reading(off, vref)
    return found


def parameter_text(found, prefix=""):
    return "".join(f"{prefix}{name} {value:.12e}\n" for name, value in found.items())


def sum_error(found, blocks):
    """Code 255 at vref as the model builds it, less the block reading, in A."""
    built = found["zero_current"] + sum(found[f"line{line}"] for line in range(LINES))
    return built - blocks[(FULL_CODE, millivolts(found["vref"]))]


def inl_error(model, transistors):
    return abs(model["inl_max_lsb"] - transistors["inl_max_lsb"])


def _setting(name):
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


def check_pin(text, vdd):
    """Fails unless the printed range pin readings show the pin high in the staircase and in every block run."""
    found = {}
    for line in text.splitlines():
        match = _PIN.match(line)
        if not match:
            continue
        if match[1] in found:
            raise MeasureError(f"range pin reading of the {match[1]} run is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"range pin reading {line.strip()!r} is not a number") from None
    for name in ["staircase"] + [block_name(code, vout) for code, vout in block_runs()]:
        if name not in found:
            raise MeasureError(f"no range pin reading of the {name} run")
        if not found[name] >= PIN_HIGH * vdd:
            raise MeasureError(f"the range pin is at {found[name]:g} V in the {name} run, not high")


def line_commands(code, vdd):
    """The staircase's on-line sources set to a code, as the decoder would drive them."""
    return [f"alter vline{line} dc={vdd if gen_codes.line_level(code, line) else 0}" for line in range(LINES)]


def commands(tran, vdd, pin=None):
    """The control lines. With the range pin's source given, the block runs hold that pin high, and the pin is read
    in every run."""
    saved = [CURRENT, f"v({OUTPUT})"] + ([f"v({PIN_NODE})"] if pin else [])
    lines = ["set num_threads=1", f"save {' '.join(saved)}"]

    # the staircase first, with the forcing source let go, so that it starts as the linearity bench does
    lines += [tran, f"wrdata transfer.txt {CURRENT}", f"wrdata output.txt v({OUTPUT})"]
    if pin:
        lines += [f"let pin_staircase = vecmin(v({PIN_NODE}))", "print pin_staircase", f"alter {pin} dc={vdd}"]

    # block runs, output forced
    lines.append(f"alter rforce {FORCING}")
    for code, vout in block_runs():
        name = block_name(code, vout)
        lines += [*line_commands(code, vdd), f"alter vforce dc={vout}", "op", f"let {name} = {CURRENT}", f"print {name}"]
        if pin:
            lines += [f"let pin_{name} = v({PIN_NODE})", f"print pin_{name}"]
    return lines


def simulate(folder, includes, netlist, lines):
    control = "\n".join([*lines, "quit"])
    # the forcing source goes through a resistor, since ngspice can alter a resistor but cannot remove a source
    forcing = f"rforce {OUTPUT} force {RELEASED}\nvforce force 0 {VREF}"
    return ngspice.run(folder, "model", f"* model bench, block runs and staircase\n{includes}\n" + "\n".join(netlist)
                       + f"\n{forcing}\n.control\n{control}\n.endc\n.end\n")


def code_table(name, windows):
    """{code: value} of a wrdata record, read at each window's end as the linearity bench reads it."""
    return table.codes(sequence.ends(table.read(name, 2), windows), name)


def voltage_text(voltages):
    return "".join(f"{code} {voltages[code]:.12e}\n" for code in range(256))


def run_model(folder, lfp=False):
    """{code: current} of the model in Icarus, from the parameter file and the output voltage table in folder.
    It is the population's driver with one sample."""
    voltages = population.read_voltages(folder / population.VOLTAGE_FILE)
    return population.run_population(folder, [folder / PARAMETER_FILE], voltages, lfp)[0]


def main(argv=None):
    parser = table.Parser(prog="model", description="model bench, run by signoff from the project's root")
    parser.add_argument("--range", choices=sorted(RANGES), default="ap", help="the DAC's range, default ap")
    parser.add_argument("--schedule", type=Path,
                        help="code schedule of the staircase, default the one beside the deck's code sources")
    arguments = parser.parse_args(argv)
    deck, prefix, pin = RANGES[arguments.range]
    folder = Path(_setting("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(_setting("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    cells = Path(_setting("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlist, tran = staircase(deck)
    schedule = arguments.schedule or schedule_of(netlist, deck)
    paths = [Path(_setting("SIGNOFF_HEADER")), Path(_setting("SIGNOFF_NETLIST")), cells, schedule]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    includes = "\n".join(f'.include "{path.resolve()}"' for path in paths[:3])
    windows = sequence.schedule(schedule)

    for name in ("transfer.txt", "output.txt", PARAMETER_FILE):
        (folder / name).unlink(missing_ok=True)

    # blocks and staircase in one process, so both see the same mismatch draw
    printed = simulate(folder, includes, netlist, commands(tran, vdd, pin))
    if pin:
        check_pin(printed, vdd)
    blocks = read_blocks(printed)
    found = parameters(blocks)
    (folder / PARAMETER_FILE).write_text(parameter_text(found, prefix))
    (folder / "model_summary.txt").write_text(
        f"{arguments.range} range, code 255 at {VREF:g} V, sum of lines less block reading: "
        f"{sum_error(found, blocks):.6e} A\n")

    transistor_currents = code_table(folder / "transfer.txt", windows)
    # the model sees each code's output voltage from the staircase
    (folder / population.VOLTAGE_FILE).write_text(voltage_text(code_table(folder / "output.txt", windows)))
    model_currents = run_model(folder, lfp=arguments.range == "lfp")
    return compare(model_currents, transistor_currents, arguments.range)


def compare(model_currents, transistor_currents, dac_range="ap"):
    """Figures of the model against the transistors, in LSB of the range."""
    lsb = RANGE_LSB[dac_range]
    model = linearity.linearity(model_currents, lsb)
    transistors = linearity.linearity(transistor_currents, lsb)
    return {
        "inl_error_lsb": inl_error(model, transistors),
        "model_inl_max_lsb": model["inl_max_lsb"],
        "model_dnl_max_lsb": model["dnl_max_lsb"],
        "transistor_inl_max_lsb": transistors["inl_max_lsb"],
        "transistor_dnl_max_lsb": transistors["dnl_max_lsb"],
        "model_full_scale_ua": model["full_scale_ua"],
    }


if __name__ == "__main__":
    sys.exit(table.run(main, prog="model"))
