#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(cell, spec, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top))


def tie(cell, left, bottom, right, top):
    draw(cell, ACTIV, left, bottom, right, top)
    draw(cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def strip(cell, length, tie_ends):
    # one active strip 0.5 um wide whose end micrometres are made p+ as ties
    draw(cell, ACTIV, 0, 0, length, 0.5)
    if "left" in tie_ends:
        draw(cell, PSD, -0.2, -0.2, 1, 0.7)
    if "right" in tie_ends:
        draw(cell, PSD, length - 1, -0.2, length + 0.2, 0.7)


def end_tie_60(cell):
    strip(cell, 60, ["left"])


def end_tie_15(cell):
    strip(cell, 15, ["left"])


def both_ties_60(cell):
    strip(cell, 60, ["left", "right"])


def both_ties_40(cell):
    strip(cell, 40, ["left", "right"])


def inside_nwell(cell):
    draw(cell, NWELL, -2, 2, 62, 6)
    draw(cell, ACTIV, 0, 3, 60, 3.5)
    draw(cell, ACTIV, 0, -3, 5, -2.5)
    draw(cell, PSD, -0.2, -3.2, 1, -2.3)


def near_far(cell):
    tie(cell, 0, 0, 1, 1)
    draw(cell, ACTIV, -6, 0, -1, 1)
    draw(cell, ACTIV, 2, 0, 15, 1)


def far_near(cell):
    draw(cell, ACTIV, 2, 0, 7, 1)
    draw(cell, ACTIV, -14, 0, -1, 1)
    tie(cell, 0, 0, 1, 1)


def diagonal(cell):
    tie(cell, 0, 0, 1, 1)
    draw(cell, ACTIV, 15, 15, 16, 16)


def no_tie(cell):
    draw(cell, ACTIV, 0, 0, 10, 0.5)


def no_activ(cell):
    draw(cell, METAL1, 0, 0, 10, 0.5)


def pmos_only(cell):
    draw(cell, NWELL, -2, -2, 12, 3)
    draw(cell, ACTIV, 0, 0, 10, 0.5)
    draw(cell, PSD, -0.2, -0.2, 10.2, 0.7)
    draw(cell, ACTIV, 0, 1.5, 10, 2)
    tie(cell, 0, -6, 10, -5.5)


def hierarchy(cell):
    layout = cell.layout()
    child = layout.create_cell("nplus_strip")
    draw(child, ACTIV, 0, 0, 30, 0.5)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 0))))
    tie(cell, 0, 0, 1, 0.5)
    tie(cell, 31, 0, 32, 0.5)


CASES = [end_tie_60, end_tie_15, both_ties_60, both_ties_40, inside_nwell, near_far,
         far_near, diagonal, no_tie, no_activ, pmos_only, hierarchy]


def build(case):
    layout = db.Layout()
    layout.dbu = 0.001
    case(layout.create_cell(case.__name__))
    return layout


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        build(case).write(str(folder / f"{case.__name__}.gds"))

    # a readable layout in another format, under a GDS name
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    build(end_tie_15).write(str(folder / "oasis.gds"), options)


if __name__ == "__main__":
    main(Path(sys.argv[1]))
