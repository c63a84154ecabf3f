#!/usr/bin/env python3
"""Model bench: the real-number model over the sample's own block runs, held to the transistors' 256-code staircase
of the same sample, in the action-potential range or the LFP range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import linearity, sequence, table  # noqa: E402


def inl_error(model, transistors):
    return abs(model["inl_max_lsb"] - transistors["inl_max_lsb"])


def code_error(model_currents, transistor_currents, lsb):
    """Worst difference of any code between model and transistors, in LSB of the range, and its code."""
    missing = [code for code in range(256) if code not in model_currents or code not in transistor_currents]
    if missing:
        raise MeasureError(f"{len(missing)} codes missing from the model or the transistors, the first {missing[0]}")
    worst = max(range(256), key=lambda code: abs(model_currents[code] - transistor_currents[code]))
    return abs(model_currents[worst] - transistor_currents[worst]) / lsb, worst


def staircase_commands(tran, dac_range):
    """The staircase's control lines. It runs first, so that it starts as the linearity deck does."""
    lines = [tran, f"wrdata transfer.txt {blocks.CURRENT}", f"wrdata output.txt v({blocks.OUTPUT})"]
    if dac_range.pin:
        lines += [f"let pin_staircase = vecmin(v({blocks.PIN_NODE}))", "print pin_staircase"]
    return lines


def code_table(name, windows):
    """{code: value} of a wrdata record, read at each window's end as the linearity staircase is read."""
    return table.codes(sequence.ends(table.read(name, 2), windows), name)


def compare(model_currents, transistor_currents, dac_range="ap"):
    """Figures of the model against the transistors, in LSB of the range."""
    lsb = blocks.RANGES[dac_range].lsb
    model = linearity.linearity(model_currents, lsb)
    transistors = linearity.linearity(transistor_currents, lsb)
    worst, code = code_error(model_currents, transistor_currents, lsb)
    return {
        "inl_error_lsb": inl_error(model, transistors),
        "code_error_lsb": worst,
        "code_error_code": code,
        "model_inl_max_lsb": model["inl_max_lsb"],
        "model_dnl_max_lsb": model["dnl_max_lsb"],
        "transistor_inl_max_lsb": transistors["inl_max_lsb"],
        "transistor_dnl_max_lsb": transistors["dnl_max_lsb"],
        "model_full_scale_ua": model["full_scale_ua"],
        "transistor_full_scale_ua": transistors["full_scale_ua"],
    }


def main(argv=None):
    parser = table.Parser(prog="model", description="model bench, run by signoff from the project's root")
    parser.add_argument("--range", choices=sorted(blocks.RANGES), default="ap", help="the DAC's range, default ap")
    parser.add_argument("--schedule", type=Path,
                        help="code schedule of the staircase, default the one beside the deck's code sources")
    arguments = parser.parse_args(argv)
    dac_range = blocks.RANGES[arguments.range]
    folder = Path(blocks.setting("SIGNOFF_DIR")).resolve()
    includes, netlist, tran, vdd = blocks.inputs(dac_range.deck)
    schedule = arguments.schedule or blocks.schedule_of(netlist, dac_range.deck)
    if not schedule.is_file():
        raise MeasureError(f"{schedule}: no such file")
    windows = sequence.schedule(schedule)
    blocks.clear(folder)

    # staircase and block runs in one process, so both see the same mismatch draw
    lines = [f"save {' '.join(blocks.saved(dac_range))}", *staircase_commands(tran, dac_range),
             *blocks.block_commands(vdd, dac_range)]
    printed = blocks.simulate(folder, includes, netlist, lines, "model")
    if dac_range.pin:
        blocks.check_pin(printed, vdd, ["staircase"])
    model_currents, voltages, checks = blocks.evaluate(folder, printed, dac_range, vdd)

    transistor_currents = code_table(folder / "transfer.txt", windows)
    staircase_voltages = code_table(folder / "output.txt", windows)
    figures = compare(model_currents, transistor_currents, dac_range.name)
    figures["voltage_error_mv"] = 1000 * max(abs(voltages[code] - staircase_voltages[code]) for code in range(1, 256))
    return {**figures, **checks}


if __name__ == "__main__":
    sys.exit(table.run(main, prog="model"))
