#!/usr/bin/env python3
"""Linearity bench: DNL, INL and full scale of the real-number model over the sample's own block runs, in the
action-potential range or the LFP range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
from measure import table  # noqa: E402


def main(argv=None):
    parser = table.Parser(prog="linearity", description="linearity bench, run by signoff from the project's root")
    parser.add_argument("--range", choices=sorted(blocks.RANGES), default="ap", help="the DAC's range, default ap")
    arguments = parser.parse_args(argv)
    dac_range = blocks.RANGES[arguments.range]
    folder = Path(blocks.setting("SIGNOFF_DIR")).resolve()
    includes, netlist, _, vdd = blocks.inputs(dac_range.deck)
    blocks.clear(folder)

    printed = blocks.simulate(folder, includes, netlist, [f"save {' '.join(blocks.saved(dac_range))}",
                                                          *blocks.block_commands(vdd, dac_range)])
    currents, _, checks = blocks.evaluate(folder, printed, dac_range, vdd)
    return {**blocks.model_figures(currents, dac_range), **checks}


if __name__ == "__main__":
    sys.exit(table.run(main, prog="linearity"))
