"""Slack and violation figures of the routed logic, read from the flow's reports."""

import argparse
import json
import re
import sys
from decimal import ROUND_FLOOR, Decimal


class ReportError(Exception):
    pass


def port_bus(name):
    return name.split("[", 1)[0]


def is_port(name):
    return "/" not in name


def read_paths(path):
    try:
        with open(path) as file:
            report = json.load(file, parse_float=Decimal)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise ReportError(f"{path}: not a timing report ({error})")

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, list):
        raise ReportError(f"{path}: no list of checks")
    if not checks:
        raise ReportError(f"{path}: no constrained path")

    paths = []
    for check in checks:
        try:
            start, end, slack = check["startpoint"], check["endpoint"], check["slack"]
        except (KeyError, TypeError):
            raise ReportError(f"{path}: a check without startpoint, endpoint or slack")
        if isinstance(slack, bool) or not isinstance(slack, (int, Decimal)):
            raise ReportError(f"{path}: slack {slack!r} of {start} -> {end} is not a number")
        paths.append((Decimal(slack).scaleb(9), start, end))
    return paths


def check_coverage(path, paths, starts, ends):
    for bus in starts:
        if not any(is_port(start) and port_bus(start) == bus and not is_port(end)
                   for _, start, end in paths):
            raise ReportError(f"{path}: no path from input {bus} to a register")
    for bus in ends:
        if not any(is_port(end) and port_bus(end) == bus and not is_port(start)
                   for _, start, end in paths):
            raise ReportError(f"{path}: no path from a register to output {bus}")


def nanoseconds(value):
    # rounded down to the picosecond, so that a slack just under zero stays negative
    return value.quantize(Decimal("0.001"), rounding=ROUND_FLOOR)


def worst_slack(check, reports, starts, ends, log):
    worst = None
    for corner, path in reports:
        paths = read_paths(path)
        check_coverage(path, paths, starts, ends)
        slack, start, end = min(paths)
        log(f"{check} {corner}: {len(paths)} paths, worst {nanoseconds(slack)} ns, {start} -> {end}")
        if worst is None or slack < worst[0]:
            worst = (slack, corner)
    log(f"{check}: worst at {worst[1]}")
    return nanoseconds(worst[0])


VIOLATION = re.compile(r"violation type:\s*\S")
SOURCES = re.compile(r"srcs:")
BOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


def count_violations(drc_path, route_log):
    try:
        with open(drc_path) as file:
            lines = [line.strip() for line in file if line.strip()]
    except OSError as error:
        raise ReportError(f"{drc_path}: {error.strerror}")

    count = boxes = 0
    for line in lines:
        if VIOLATION.match(line):
            count += 1
        elif BOX.match(line):
            boxes += 1
        elif not SOURCES.match(line):
            raise ReportError(f"{drc_path}: unexpected line {line!r}")
    if boxes != count:
        raise ReportError(f"{drc_path}: {count} violations but {boxes} boxes")

    # an empty report is also what a router that never finished leaves, so the
    # count must agree with the router's own last iteration
    try:
        with open(route_log) as file:
            text = file.read()
    except OSError as error:
        raise ReportError(f"{route_log}: {error.strerror}")
    counts = ROUTER_COUNT.findall(text)
    if not counts or not DONE.search(text):
        raise ReportError(f"{route_log}: the detailed router did not finish")
    if int(counts[-1]) != count:
        raise ReportError(
            f"{drc_path} lists {count} violations, the router's log {counts[-1]}")
    return count


def corner_report(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", type=corner_report, action="append", required=True,
                        metavar="CORNER=REPORT", help="report_checks -path_delay max, json")
    parser.add_argument("--hold", type=corner_report, action="append", required=True,
                        metavar="CORNER=REPORT", help="report_checks -path_delay min, json")
    parser.add_argument("--drc", required=True, help="the detailed router's -output_drc report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--start", action="append", default=[],
                        help="input bus that must start a path to a register")
    parser.add_argument("--end", action="append", default=[],
                        help="output bus that a register path must end at")
    args = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr)

    figures = {
        "setup_slack_ns": lambda: worst_slack("setup", args.setup, args.start, args.end, log),
        "hold_slack_ns": lambda: worst_slack("hold", args.hold, args.start, args.end, log),
        "drc_violations": lambda: count_violations(args.drc, args.route_log),
    }
    failed = False
    for name, read in figures.items():
        try:
            value = read()
        except ReportError as error:
            log(f"{name}: {error}")
            failed = True
            continue
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
