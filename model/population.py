#!/usr/bin/env python3
"""Long mismatch population through the real-number model: one unit's current spread from the model bench's
transistor samples, many drawn samples of line currents through the model in Icarus, and the DNL and INL yields."""

import argparse
import math
import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import linearity, table  # noqa: E402

DRIVER = ROOT / "model" / "population_tb.sv"
MODEL = ROOT / "model" / "idac_model.sv"
DECODER = ROOT / "rtl" / "idac_decoder.sv"
KIT_VERILOG = ("sg13g2_udp.v", "sg13g2_stdcell.v")
PARAMETER_FILE = "idac_model.params"
VOLTAGE_FILE = "model_voltage.txt"

LINES = 19
UNITS = 255
NAMES = ["vref", "zero_current", "unit_conductance"] + [f"line{line}" for line in range(LINES)]

# specification rows: name, figure, limit in LSB
LIMITS = [("dnl", "dnl_max_lsb", 0.6), ("inl", "inl_max_lsb", 1.0), ("inl_stretch", "inl_max_lsb", 0.5)]


def units(line):
    return 1 << line if line < 4 else 16


def read_parameters(path):
    """{name: value} of a model parameter file, every parameter once and a finite number."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
        if words[0] in found:
            raise MeasureError(f"{path}:{number}: {words[0]} is given twice")
        try:
            value = float(words[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a finite number")
        found[words[0]] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def unit_spread(samples):
    """(sigma(I)/I of one unit, mean unit current) from the line currents of transistor samples.
    Each line is held against its own sample's mean unit, which takes out the mirror's common error but also
    one degree of freedom a sample, so the squares are summed over LINES - 1."""
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples, at least 2 needed for a spread")
    squares = 0.0
    unit_currents = []
    for sample in samples:
        unit = sum(sample[f"line{line}"] for line in range(LINES)) / UNITS
        if not unit > 0:
            raise MeasureError(f"a sample's unit current is {unit:g} A")
        unit_currents.append(unit)
        for line in range(LINES):
            error = sample[f"line{line}"] / (units(line) * unit) - 1
            squares += units(line) * error ** 2
    return math.sqrt(squares / (len(samples) * (LINES - 1))), sum(unit_currents) / len(unit_currents)


def draw(spread, unit, rest, count, seed):
    """count parameter sets, each line of n units drawn as n I_unit (1 + sigma z / sqrt(n))."""
    generator = random.Random(seed)
    drawn = []
    for _ in range(count):
        sample = dict(rest)
        for line in range(LINES):
            weight = units(line)
            sample[f"line{line}"] = weight * unit * (1 + spread / math.sqrt(weight) * generator.gauss(0, 1))
        drawn.append(sample)
    return drawn


def mean_parameters(samples, names=("vref", "zero_current", "unit_conductance")):
    return {name: sum(sample[name] for sample in samples) / len(samples) for name in names}


def read_voltages(path):
    """{code: output voltage} with every code 0..255."""
    voltages = table.codes(table.read(path, 2), str(path))
    missing = [code for code in range(256) if code not in voltages]
    if missing:
        raise MeasureError(f"{path}: no output voltage of code {missing[0]} and {len(missing) - 1} more")
    return voltages


def mean_voltages(tables):
    return {code: sum(voltages[code] for voltages in tables) / len(tables) for code in range(256)}


def read_transfers(path, count):
    """[{code: current}] of the population bench's output, one line a sample in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    transfers = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 257 or words[0] != str(number - 1):
            raise MeasureError(f"{path}:{number}: not sample {number - 1} with 256 currents")
        try:
            currents = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if not all(map(math.isfinite, currents)):
            raise MeasureError(f"{path}:{number}: not a finite current")
        transfers.append(dict(enumerate(currents)))
    if len(transfers) != count:
        raise MeasureError(f"{path}: {len(transfers)} samples, {count} expected")
    return transfers


def yields(figures, limits=LIMITS):
    """[(row, limit, passed, samples, worst)]; a sample passes a row when its figure is at most the limit."""
    if not figures:
        raise MeasureError("no samples")
    rows = []
    for name, figure, limit in limits:
        values = [sample[figure] for sample in figures]
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"a sample's {figure} is not a finite number")
        rows.append((name, limit, sum(value <= limit for value in values), len(values), max(values)))
    return rows


def yield_table(rows):
    lines = ["| Row | Limit (LSB) | Passed | Samples | Yield (%) | Worst (LSB) |", "|---|---|---|---|---|---|"]
    for name, limit, passed, count, worst in rows:
        lines.append(f"| {name} | {limit:g} | {passed} | {count} | {100 * passed / count:.2f} | {worst:.4f} |")
    return "\n".join(lines) + "\n"


def find_runs(folder):
    """Parameter files of the bench's mismatch samples under folder, each with its voltage table beside it."""
    found = sorted(path for path in Path(folder).rglob(PARAMETER_FILE) if (path.parent / VOLTAGE_FILE).is_file())
    if not found:
        raise MeasureError(f"{folder}: no {PARAMETER_FILE} with a {VOLTAGE_FILE} beside it")
    return found


def run_population(folder, parameter_files, voltages, lfp=False):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    kit = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [kit / name for name in KIT_VERILOG] + [DECODER, MODEL, DRIVER]
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    (folder / "samples.txt").write_text("".join(f"{path}\n" for path in parameter_files))
    (folder / VOLTAGE_FILE).write_text("".join(f"{code} {voltages[code]:.12e}\n" for code in range(256)))
    transfer = folder / "population_transfer.txt"
    transfer.unlink(missing_ok=True)

    steps = [["iverilog", "-g2012", "-s", "population_tb", f'-DMODEL_PARAMETERS="{parameter_files[0]}"',
              "-o", "population_tb.vvp", *map(str, sources)],
             ["vvp", "-n", "population_tb.vvp", "+samples=samples.txt", f"+voltages={VOLTAGE_FILE}",
              f"+transfer={transfer.name}", f"+lfp={int(lfp)}"]]
    log = []
    for step in steps:
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise MeasureError(f"{step[0]} cannot be run: {error}") from None
        log += [" ".join(step), done.stdout, done.stderr]
        (folder / "icarus.log").write_text("\n".join(log))
        if done.returncode:
            raise MeasureError(f"{step[0]} exited with {done.returncode}; see {folder / 'icarus.log'}")
    return read_transfers(transfer, len(parameter_files))


def main(argv=None):
    parser = table.Parser(prog="population", description="DNL and INL yields of a drawn population through the model")
    parser.add_argument("--runs", required=True, help="folder of the model bench's mismatch sample runs")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/population")
    args = parser.parse_args(argv)
    if args.draws < 1:
        raise MeasureError(f"--draws {args.draws} must be at least 1")

    runs = find_runs(args.runs)
    samples = [read_parameters(path) for path in runs]
    spread, unit = unit_spread(samples)
    voltages = mean_voltages([read_voltages(path.parent / VOLTAGE_FILE) for path in runs])

    folder = Path(args.out).resolve()
    draws = folder / "draws"
    draws.mkdir(parents=True, exist_ok=True)
    files = []
    for index, sample in enumerate(draw(spread, unit, mean_parameters(samples), args.draws, args.seed)):
        path = draws / f"sample_{index:05d}.params"
        path.write_text("".join(f"{name} {sample[name]:.12e}\n" for name in NAMES))
        files.append(path)

    figures = [linearity.linearity(currents) for currents in run_population(folder, files, voltages)]
    rows = yields(figures)
    summary = (f"transistor samples: {len(runs)}\n"
               f"unit sigma(I)/I: {100 * spread:.3f} %\n"
               f"unit current: {unit * 1e9:.3f} nA\n"
               f"model samples: {args.draws}, seed {args.seed}\n\n")
    (folder / "yield.md").write_text(summary + yield_table(rows))
    print(summary + yield_table(rows), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"population: {error}")
