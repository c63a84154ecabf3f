#!/usr/bin/env python3

import argparse
import sys
from dataclasses import dataclass

try:
    import klayout.db as db
except ImportError:
    print("wide_metal_check: the klayout Python module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

from gds_rules import PASS, UNDECIDED, VIOLATION, CheckError, cells_to_judge, drawn, load, run

@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


# width and run must exceed their thresholds, and a space equal to its limit passes.
# Metal1 also needs a run above 1 um and has the 0.6 um tier, as in the kit's M1.e and M1.f.
# TM2.bR is only a recommended rule in the kit's deck, which skips it inside IND; it is
# checked everywhere here.
RULES = [
    Rule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    Rule("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *(rule
      for level, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
      for rule in (Rule(f"M{level}.e", layer, 0.39, 1.0, 0.24),
                   Rule(f"M{level}.f", layer, 10.0, 10.0, 0.6))),
    Rule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

# spaces up to twice the limit are searched for the worst one
SEARCH = 2.0


@dataclass
class Finding:
    space: int
    run: float
    place: tuple


def to_grid(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"database unit {dbu:g} um cannot resolve {value:g} um")
    return round(steps)


def check_grid(path, dbu):
    # the opening needs half of each width threshold on the grid
    try:
        for rule in RULES:
            for value in (rule.width / 2, rule.space, SEARCH * rule.space):
                to_grid(value, dbu)
    except CheckError as error:
        raise CheckError(f"{path}: {error}")


def wide_part(metal, width):
    # an opening by half the width, so a line of exactly the threshold drops out
    half = width // 2
    return metal.sized(-half).sized(half)


def overlap(piece, facing):
    # length of the piece's projection that falls on the facing edge, and its middle
    length = facing.length()
    direction = ((facing.p2.x - facing.p1.x) / length, (facing.p2.y - facing.p1.y) / length)

    def along(point):
        return (point.x - facing.p1.x) * direction[0] + (point.y - facing.p1.y) * direction[1]

    low, high = sorted((along(piece.p1), along(piece.p2)))
    low, high = max(low, 0.0), min(high, length)
    if high <= low:
        return 0.0, None

    middle = 0.5 * (low + high)
    on_facing = (facing.p1.x + middle * direction[0], facing.p1.y + middle * direction[1])
    dx, dy = piece.p2.x - piece.p1.x, piece.p2.y - piece.p1.y
    t = ((on_facing[0] - piece.p1.x) * dx + (on_facing[1] - piece.p1.y) * dy) / (dx * dx + dy * dy)
    on_piece = (piece.p1.x + t * dx, piece.p1.y + t * dy)
    return high - low, (0.5 * (on_facing[0] + on_piece[0]), 0.5 * (on_facing[1] + on_piece[1]))


def findings(metal, wide, window, run_limit):
    # the layer is checked against itself, not against its own wide part as in the kit's
    # deck, where the shared edges shield a notch between two wide parts of one polygon
    pairs = metal.space_check(window, False, db.Metrics.Projection, None, None, None)
    found = {}
    for pair in pairs.each():
        for edge, facing in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([edge]) & wide).each():
                if piece.length() == 0:
                    continue
                run, place = overlap(piece, facing)
                if run > run_limit:
                    space = db.EdgePair(piece, facing).distance()
                    key = (space, round(place[0]), round(place[1]))
                    if key not in found or found[key].run < run:
                        found[key] = Finding(space, run, place)
    return sorted(found.values(), key=lambda finding: (finding.space, -finding.run, finding.place))


def judge_rule(name, rule, metal, dbu):
    width, limit, window = (to_grid(value, dbu) for value in (rule.width, rule.space, SEARCH * rule.space))
    run = rule.run / dbu

    wide = wide_part(metal, width)
    if wide.is_empty():
        print(f"{name}: {rule.name} no line wider than {rule.width:g} um, nothing to judge")
        return PASS

    found = findings(metal, wide, window, run)
    for finding in found:
        if finding.space < limit:
            print(f"{name}: {rule.name} violation space {finding.space * dbu:.3f} um, "
                  f"run {finding.run * dbu:.3f} um at ({finding.place[0] * dbu:.3f}, "
                  f"{finding.place[1] * dbu:.3f}), limit {rule.space:g} um")

    if not found:
        print(f"{name}: {rule.name} no space under {SEARCH * rule.space:g} um beside a line wider "
              f"than {rule.width:g} um over a run above {rule.run:g} um, pass")
        return PASS

    worst = found[0]
    verdict = "pass" if worst.space >= limit else "fail"
    print(f"{name}: {rule.name} worst space {worst.space * dbu:.3f} um, run {worst.run * dbu:.3f} um "
          f"at ({worst.place[0] * dbu:.3f}, {worst.place[1] * dbu:.3f}), limit {rule.space:g} um, "
          f"{verdict}")
    return PASS if verdict == "pass" else VIOLATION


def judge(layout, cell):
    metals = {}
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = drawn(layout, cell, rule.layer).merged()

    if all(metal.is_empty() for metal in metals.values()):
        layers = ", ".join(f"{layer[0]}/{layer[1]}" for layer in metals)
        print(f"{cell.name}: wide metal nothing drawn on {layers}, check undecided")
        return UNDECIDED

    return max(judge_rule(cell.name, rule, metals[rule.layer], layout.dbu) for rule in RULES)


def check(path, top):
    layout = load(path)
    check_grid(path, layout.dbu)
    return max(judge(layout, cell) for cell in cells_to_judge(layout, path, top))


def main():
    parser = argparse.ArgumentParser(
        description="Spacing beside wide metal lines (the kit's M1.e, M1.f, M2.e to M5.f and "
                    "TM2.bR): the worst space per rule and every violation.",
        epilog="Width is taken from the merged layer and the run is the projection of the "
               "facing edges, counted only where the line is wide. A rule with no wide line "
               "has nothing to judge. A cell with none of the metal layers cannot be judged. "
               "Several top cells are judged one by one. Exit status is 0 on pass, 1 on a "
               "violation and 2 when a file or cell cannot be judged.")
    parser.add_argument("gds", nargs="+", help="GDS files, each flattened from its top cells")
    parser.add_argument("--top", help="cell to check instead of the top cells")
    arguments = parser.parse_args()

    return run("wide_metal_check", arguments.gds, arguments.top, check)


if __name__ == "__main__":
    sys.exit(main())
