#!/usr/bin/env python3
"""Capacitance between groups of nets in an extracted SPICE netlist, by default the array's.

Only the capacitors of one scope are read, so a hierarchical netlist gives the
wiring of that scope alone.
"""
import argparse
import re
import sys
from itertools import combinations_with_replacement
from pathlib import Path

# every spelling of the substrate and ground counts as vss
GROUND = ("vss", "0", "gnd", "vsubs", "sub!", "substrate")

ARRAY_GROUPS = {
    "vdd": ["vdd"],
    "vss": ["vss"],
    "vbp": ["vbp"],
    "vcas": ["vcas"],
    "cells": [f"cell{index}" for index in range(19)],
    "cellm": ["cellm"],
    "celll": ["celll"],
}
INTERNAL = "internal"

# the mirror copies the diode's current to the output 25.5 times in the action-potential
# range (10 diode units) and 2.55 times in the LFP range (celll joins the diode)
RANGES = (
    ("ap", ("vbp", "cellm"), 25.5),
    ("lfp", ("vbp", "cellm", "celll"), 2.55),
)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


def parse_value(text):
    text = text.lower()
    if text.startswith("c="):
        text = text[2:]
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_capacitors(path, subckt=None):
    """Capacitors as (net, net, farads) with ground spellings made vss, and the spellings met."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}")

    scopes = {}
    scope = None
    grounds = set()
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if scope is not None or len(tokens) < 2:
                raise NetlistError(f"line {number}: unexpected .subckt")
            scope = tokens[1].lower()
            continue
        if keyword == ".ends":
            if scope is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            scope = None
            continue
        if not keyword.startswith("c"):
            continue
        if subckt is not None and scope != subckt.lower():
            continue
        if len(tokens) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        try:
            farads = parse_value(tokens[3])
        except ValueError:
            raise NetlistError(f"line {number}: capacitor value {tokens[3]!r} is not a number")
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitor {tokens[0]}")
        nets = []
        for net in tokens[1:3]:
            net = net.lower()
            if net in GROUND:
                grounds.add(net)
                net = "vss"
            nets.append(net)
        scopes.setdefault(scope, []).append((nets[0], nets[1], farads))

    if scope is not None:
        raise NetlistError(f"{path}: subcircuit {scope} has no .ends")
    if not scopes:
        where = f" in subcircuit {subckt}" if subckt else ""
        raise NetlistError(f"{path}: no capacitor{where}")
    if len(scopes) > 1:
        names = ", ".join(name or "top level" for name in scopes)
        raise NetlistError(f"{path}: capacitors in several scopes ({names}), choose one with --subckt")
    return next(iter(scopes.values())), sorted(grounds)


def expand(spec):
    """Net names of a group, where cell0..cell18 stands for a numbered range."""
    names = []
    for item in spec.split(","):
        item = item.strip().lower()
        if not item:
            continue
        match = re.fullmatch(r"([a-z_][\w!]*?)(\d+)\.\.\1(\d+)", item)
        if match:
            prefix, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            if last < first:
                raise NetlistError(f"range {item} runs backwards")
            names.extend(f"{prefix}{index}" for index in range(first, last + 1))
        elif ".." in item:
            raise NetlistError(f"range {item} is not of the form name0..name18")
        else:
            names.append("vss" if item in GROUND else item)
    if not names:
        raise NetlistError(f"empty group {spec!r}")
    return names


def group_nets(capacitors, groups):
    """Group of every net; a listed net that no capacitor touches is an error."""
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    owner = {}
    for name, members in groups.items():
        for net in members:
            if net in owner:
                raise NetlistError(f"net {net} is in both {owner[net]} and {name}")
            owner[net] = name
    missing = sorted(net for net in owner if net not in nets)
    if missing:
        raise NetlistError("no capacitor on " + ", ".join(missing))
    for net in nets:
        owner.setdefault(net, INTERNAL)
    return owner


def sum_pairs(capacitors, owner):
    pairs = {}
    skipped = 0
    for first, second, farads in capacitors:
        if first == second:
            skipped += 1
            continue
        key = tuple(sorted((owner[first], owner[second])))
        pairs[key] = pairs.get(key, 0.0) + farads
    return pairs, skipped


def between(pairs, first, seconds):
    """Femtofarads from group first to each group of seconds, summed."""
    return sum(pairs.get(tuple(sorted((first, second))), 0.0) for second in seconds) * 1e15


def array_figures(pairs, names):
    """The supply's two paths through the array's wiring, as (name, fF) in print order."""
    held = [name for name in ("cells", "iout") if name in names]
    follows_vdd = ["vdd", "vcas", "vbp", INTERNAL]
    figures = [(f"cells_{other}_ff", between(pairs, "cells", [other])) for other in ("vdd", "vss", "vbp", "vcas", INTERNAL)]
    figures.append(("output_side_ff", sum(between(pairs, group, follows_vdd) for group in held)))

    # cellm's capacitance to vdd is listed too: where the replica switch saturates (slow), cellm
    # no longer follows vdd and that capacitance reaches the diode as well
    for diode in ("vbp", "cellm", "celll"):
        others = [name for name in names if name != diode and (name != "vdd" or diode == "cellm")]
        figures.extend((f"{diode}_{other}_ff", between(pairs, diode, [other])) for other in others)

    harmful = ["vss"] + held
    worst = None
    for range_name, diode_nets, gain in RANGES:
        seen = sum(between(pairs, diode, harmful) for diode in diode_nets)
        figures.append((f"diode_{range_name}_ff", seen))
        figures.append((f"diode_{range_name}_output_ff", seen * gain))
        if worst is None or seen * gain > worst[1]:
            worst = (range_name, seen * gain)
    figures.append(("diode_output_ff", worst[1]))
    return figures, worst[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=NETS",
                        help="a group of nets, e.g. cells=cell0..cell18; repeat for each group")
    parser.add_argument("--subckt", help="read only the capacitors of this subcircuit")
    args = parser.parse_args(argv)

    try:
        if args.group:
            groups = {}
            for text in args.group:
                name, _, spec = text.partition("=")
                name = name.strip().lower()
                if not name or not spec or name == INTERNAL or name in groups:
                    raise NetlistError(f"bad or repeated group {text!r}")
                groups[name] = expand(spec)
        else:
            groups = dict(ARRAY_GROUPS)
        capacitors, grounds = read_capacitors(args.netlist, args.subckt)
        if not args.group and "iout" in {net for first, second, _ in capacitors for net in (first, second)}:
            groups["iout"] = ["iout"]
        owner = group_nets(capacitors, groups)
    except NetlistError as error:
        sys.exit(f"coupling: {error}")

    pairs, skipped = sum_pairs(capacitors, owner)
    names = list(groups) + [INTERNAL]
    members = {name: sorted(net for net, group in owner.items() if group == name) for name in names}

    print(f"{args.netlist}: {len(capacitors)} capacitors")
    if skipped:
        print(f"  {skipped} from a net to itself left out")
    for name in names:
        nets = members[name]
        shown = ", ".join(nets) if len(nets) <= 6 else f"{', '.join(nets[:3])} and {len(nets) - 3} more"
        others = [spelling for spelling in grounds if spelling != "vss"]
        if name == "vss" and others:
            shown += " (also spelled " + ", ".join(others) + ")"
        print(f"  {name} holds {len(nets)} nets: {shown or 'none'}")
    print("pairs in fF")
    for first, second in combinations_with_replacement(names, 2):
        farads = pairs.get((min(first, second), max(first, second)), 0.0)
        print(f"  {first} {second} {farads * 1e15:.3f}")

    if not args.group:
        figures, worse = array_figures(pairs, names)
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        print(f"diode_worse_range = {worse}")


if __name__ == "__main__":
    main()
