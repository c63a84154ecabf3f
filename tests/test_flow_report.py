import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

specification = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(report)

SETUP = ["slow=setup_slow.json", "fast=setup_fast.json"]
HOLD = ["slow=hold_slow.json", "fast=hold_fast.json"]


def run(capsys, setup=SETUP, hold=HOLD, drc="route_drc_clean.rpt", route_log="route_clean.log",
        starts=("code", "rst_n"), ends=("on",)):
    argv = ["--drc", str(CASES / drc), "--route-log", str(CASES / route_log)]
    argv += [word for port in starts for word in ("--start", port)]
    argv += [word for port in ends for word in ("--end", port)]
    for option, reports in (("--setup", setup), ("--hold", hold)):
        for entry in reports:
            corner, _, name = entry.partition("=")
            argv += [option, f"{corner}={CASES / name}"]
    status = report.main(argv)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


def test_known_figures(capsys):
    status, figures, err = run(capsys)
    assert status == 0
    assert figures == {"setup_slack_ns": "4.453", "hold_slack_ns": "0.272", "drc_violations": "0"}
    assert "setup: worst at slow" in err
    assert "hold: worst at fast" in err


def test_worse_corner_in_either_order(capsys):
    status, figures, err = run(capsys, setup=SETUP[::-1], hold=HOLD[::-1])
    assert status == 0
    assert figures["setup_slack_ns"] == "4.453"
    assert figures["hold_slack_ns"] == "0.272"
    assert "setup: worst at slow" in err
    assert "hold: worst at fast" in err


def test_slack_just_under_zero_stays_negative(capsys):
    status, figures, _ = run(capsys, hold=["slow=hold_slow.json", "fast=hold_negative.json"])
    assert status == 0
    assert figures["hold_slack_ns"] == "-0.001"


def test_no_paths_fails(capsys):
    status, figures, err = run(capsys, hold=["slow=hold_slow.json", "fast=no_paths.json"])
    assert status == 1
    assert "hold_slack_ns" not in figures
    assert figures["setup_slack_ns"] == "4.453"
    assert "no constrained path" in err


def test_missing_report_fails(capsys):
    status, figures, _ = run(capsys, setup=["slow=setup_slow.json", "fast=absent.json"])
    assert status == 1
    assert "setup_slack_ns" not in figures


def test_garbled_report_fails(capsys):
    status, figures, _ = run(capsys, hold=["fast=hold_garbled.json"])
    assert status == 1
    assert "hold_slack_ns" not in figures


def test_unconstrained_reset_fails(capsys):
    status, figures, err = run(capsys, setup=["slow=setup_no_reset.json"])
    assert status == 1
    assert "setup_slack_ns" not in figures
    assert "no path from input rst_n" in err


def test_violation_counts(capsys):
    _, figures, _ = run(capsys, drc="route_drc_one.rpt", route_log="route_one.log")
    assert figures["drc_violations"] == "1"
    _, figures, _ = run(capsys, drc="route_drc_two.rpt", route_log="route_two.log")
    assert figures["drc_violations"] == "2"


def test_report_and_router_disagree(capsys):
    status, figures, _ = run(capsys, drc="route_drc_clean.rpt", route_log="route_one.log")
    assert status == 1
    assert "drc_violations" not in figures


def test_garbled_or_missing_violation_report_fails(capsys):
    for drc, route_log in (("route_drc_garbled.rpt", "route_one.log"),
                           ("absent.rpt", "route_clean.log"),
                           ("route_drc_clean.rpt", "route_unfinished.log")):
        status, figures, _ = run(capsys, drc=drc, route_log=route_log)
        assert status == 1
        assert "drc_violations" not in figures


def test_range_ports_need_their_own_paths(capsys):
    # the setup report holds the range paths, the hold report does not
    starts, ends = ("code", "lfp", "rst_n"), ("on", "lfp_on")
    status, figures, err = run(capsys, setup=["slow=setup_range.json"], hold=["fast=hold_fast.json"],
                               starts=starts, ends=ends)
    assert status == 1
    assert figures["setup_slack_ns"] == "4.453"
    assert "setup slow: 5 paths" in err
    assert "hold_slack_ns" not in figures
    assert "no path from input lfp to a register" in err

    # nor does this setup report
    status, figures, err = run(capsys, setup=["slow=setup_slow.json"], hold=["fast=hold_fast.json"], ends=ends)
    assert status == 1 and not figures.get("setup_slack_ns")
    assert "no path from a register to output lfp_on" in err
