#!/usr/bin/env python3

import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError:
    print("lub_check: the klayout Python module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

from gds_rules import PASS, UNDECIDED, VIOLATION, cells_to_judge, drawn, load, run

LIMIT = 20.0
RESOLUTION = 0.005
DISK_VERTICES = 256

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

def derive(layout, cell):
    activ = drawn(layout, cell, ACTIV)
    psd = drawn(layout, cell, PSD)
    nsd_block = drawn(layout, cell, NSD_BLOCK)
    nwell = drawn(layout, cell, NWELL)
    pwell_block = drawn(layout, cell, PWELL_BLOCK)
    digisub = drawn(layout, cell, DIGISUB)

    # pwell as the deck derives it, including the 1 nm cut along DigiSub
    one_nm = max(1, round(0.001 / layout.dbu))
    digisub_gap = digisub - digisub.sized(-one_nm)
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_gap

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return activ, nactiv & pwell, pactiv & pwell


def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])


def uncovered(nplus, tie_pieces, radius):
    # the disk is inscribed in the true circle, so a borderline point counts as too far
    if radius <= 0:
        return nplus
    return nplus - tie_pieces.minkowski_sum(disk(radius)).merged()


# the deck's own LU.b only asks whether an N+ shape touches the grown ties,
# so every part of the shape is measured here instead
def worst_distance(nplus, ties, dbu):
    tie_pieces = ties.decompose_convex_to_region()
    limit = LIMIT / dbu
    step = RESOLUTION / dbu

    if uncovered(nplus, tie_pieces, limit).is_empty():
        low, high = 0.0, limit
    else:
        low = limit
        span = (nplus + ties).bbox()
        high = math.hypot(span.width(), span.height()) + 1.0 / dbu

    while high - low > step:
        middle = 0.5 * (low + high)
        if uncovered(nplus, tie_pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    far = next(uncovered(nplus, tie_pieces, low).each_merged()).bbox().center()
    return high * dbu, (far.x * dbu, far.y * dbu)


def judge(layout, cell):
    activ, nplus, ties = derive(layout, cell)
    name = cell.name

    if activ.is_empty():
        print(f"{name}: lu_b no Activ {ACTIV[0]}/{ACTIV[1]} drawn, check undecided")
        return UNDECIDED
    if nplus.is_empty():
        print(f"{name}: lu_b no N+ active outside NWell, nothing to judge")
        return PASS
    if ties.is_empty():
        print(f"{name}: lu_b N+ active outside NWell but no substrate tie, limit {LIMIT:g} um, fail")
        return VIOLATION

    distance, (x, y) = worst_distance(nplus, ties, layout.dbu)
    verdict = "pass" if distance <= LIMIT else "fail"
    print(f"{name}: lu_b worst N+ to tie {distance:.2f} um at ({x:.2f}, {y:.2f}), "
          f"limit {LIMIT:g} um, {verdict}")
    return PASS if verdict == "pass" else VIOLATION


def check(path, top):
    layout = load(path)
    return max(judge(layout, cell) for cell in cells_to_judge(layout, path, top))


def main():
    parser = argparse.ArgumentParser(
        description="Latch-up rule LU.b: largest distance from N+ active outside NWell "
                    "to a substrate tie, limit 20 um.",
        epilog="N+ active outside NWell without any substrate tie fails. A cell with no "
               "N+ active outside NWell is reported as having nothing to judge and exits 0. "
               "A cell without any Activ cannot be judged. Exit status is 0 on pass, 1 on a "
               "violation and 2 when a file or cell cannot be judged.")
    parser.add_argument("gds", nargs="+", help="GDS files, each flattened from its top cell")
    parser.add_argument("--top", help="cell to check instead of the top cells")
    arguments = parser.parse_args()

    return run("lub_check", arguments.gds, arguments.top, check)


if __name__ == "__main__":
    sys.exit(main())
