#!/usr/bin/env python3
"""Draws the datasheet's transfer plot from the transistor staircases of make linearity, and its compliance and step
plots from a sign-off run folder."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import NOMINAL_LSB, MeasureError  # noqa: E402
from measure import compliance, linearity, sequence, settling, table  # noqa: E402

SCHEDULE = ROOT / "benches" / "linearity_schedule.txt"
SAMPLES = 10
CORNERS = ("typical", "slow", "fast")
STEPS = (20e-6, 30e-6)
STEP_END = 40e-6
STEP_VIEW = (-50e-9, 400e-9)
DNL_LIMIT = 0.6
INL_LIMIT = 1.0
COMPLIANCE_LIMIT = 0.5
PLOTS = ("datasheet_transfer.png", "datasheet_compliance.png", "datasheet_step.png")
SIZE = (6.4, 3.6)
DPI = 100


class RunError(Exception):
    """A run folder or file that cannot give a plot."""


def _folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise RunError(f"{path}: no such run folder")
    return path


def _named(name, error):
    text = str(error)
    return MeasureError(text if text.startswith(str(name)) else f"{name}: {text}")


def load_linearity(run, folders):
    windows = sequence.schedule(str(SCHEDULE))
    profiles = []
    for corner in ["typical"] + [f"typical_sample_{index}" for index in range(1, SAMPLES + 1)]:
        folder = _folder(run, "staircase", corner)
        name = folder / "transfer.txt"
        try:
            rows = sequence.ends(table.read(str(name), 2), windows)
            currents = table.codes(rows, str(name))
            _, dnl, inl = linearity.profile(currents)
        except MeasureError as error:
            raise _named(name, error) from None
        profiles.append({"currents": currents, "dnl": dnl, "inl": inl})
        folders.append(folder)
    return {"nominal": profiles[0], "samples": profiles[1:]}


def load_compliance(run, folders):
    folder = _folder(run, "compliance", "slow")
    name = folder / "compliance.txt"
    try:
        rows = table.read(str(name), 2)
        compliance.compliance(rows)
    except MeasureError as error:
        raise _named(name, error) from None
    inside = [(voltage, current) for voltage, current in rows
              if compliance.LOW - compliance.SLACK <= voltage <= compliance.HIGH + compliance.SLACK]
    lowest = min(current for _, current in inside)
    folders.append(folder)
    return [(voltage, (current - lowest) / NOMINAL_LSB) for voltage, current in inside]


def _final(rows, start, stop):
    begin = stop - settling.TAIL * (stop - start)
    tail = [current for time, current in rows if begin <= time <= stop]
    return sum(tail) / len(tail)


def load_step(run, folders):
    corners = {}
    for corner in CORNERS:
        folder = _folder(run, "settling", corner)
        name = folder / "settling.txt"
        try:
            rows = table.read(str(name), 2)
            settling.settling(rows, list(STEPS))
        except MeasureError as error:
            raise _named(name, error) from None
        end = rows[-1][0]
        if end < STEP_END * (1 - sequence.END_MATCH):
            raise RunError(f"{name}: the record ends at {end:.6g} s, before {STEP_END:.6g} s")
        edges = [*STEPS, end]
        steps = []
        for start, stop in zip(edges, edges[1:]):
            final = _final(rows, start, stop)
            trace = [(time - start, current) for time, current in rows
                     if start + STEP_VIEW[0] <= time <= start + STEP_VIEW[1]]
            steps.append({"final": final, "trace": trace})
        corners[corner] = steps
        folders.append(folder)
    return corners


def load(run, staircases):
    """Every plot's data, and the run folders read. Raises RunError or MeasureError."""
    run, staircases = Path(run).absolute(), Path(staircases).absolute()
    for folder in (run, staircases):
        if not folder.is_dir():
            raise RunError(f"{folder}: no such run folder")
    folders = []
    data = {
        "transfer": load_linearity(staircases, folders),
        "compliance": load_compliance(run, folders),
        "step": load_step(run, folders),
    }
    return data, folders


def draw_transfer(pyplot, data):
    figure = pyplot.figure(figsize=SIZE, dpi=DPI)
    grid = figure.add_gridspec(2, 2, width_ratios=(1, 1.25))
    current_axes = figure.add_subplot(grid[:, 0])
    dnl_axes = figure.add_subplot(grid[0, 1])
    inl_axes = figure.add_subplot(grid[1, 1], sharex=dnl_axes)

    currents = data["nominal"]["currents"]
    codes = sorted(currents)
    current_axes.step(codes, [currents[code] * 1e6 for code in codes], where="mid", color="black", linewidth=1)
    current_axes.set_xlabel("code")
    current_axes.set_ylabel("output current (uA)")
    current_axes.set_xlim(0, 255)
    current_axes.set_ylim(bottom=0)

    for axes, key, limit, label in ((dnl_axes, "dnl", DNL_LIMIT, "DNL (LSB)"),
                                    (inl_axes, "inl", INL_LIMIT, "INL (LSB)")):
        for index, sample in enumerate(data["samples"]):
            codes = sorted(sample[key])
            axes.plot(codes, [sample[key][code] for code in codes], color="tab:blue", linewidth=0.5,
                      alpha=0.6, label=f"{len(data['samples'])} mismatch samples" if index == 0 else None)
        codes = sorted(data["nominal"][key])
        axes.plot(codes, [data["nominal"][key][code] for code in codes], color="black", linewidth=1.6,
                  label="nominal")
        for sign in (1, -1):
            axes.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1,
                         label="limit" if sign == 1 else None)
        worst = max(abs(value) for profile in [data["nominal"], *data["samples"]] for value in profile[key].values())
        span = 1.25 * max(limit, worst)
        axes.set_ylim(-span, span)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    dnl_axes.tick_params(labelbottom=False)
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, 255)
    current_axes.grid(alpha=0.3)
    figure.legend(*dnl_axes.get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.72, 1), ncol=3,
                  fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return figure


def draw_compliance(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(0, COMPLIANCE_LIMIT, color="tab:green", alpha=0.12, label=f"{COMPLIANCE_LIMIT} LSB limit")
    axes.plot([voltage for voltage, _ in data], [change for _, change in data], color="black",
              linewidth=1.2, marker=".", markersize=3, label="slow, code 255")
    axes.set_xlim(compliance.LOW, compliance.HIGH)
    axes.set_ylim(-0.1, 1.3 * max(COMPLIANCE_LIMIT, *(change for _, change in data)))
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("full-scale change (LSB)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8, frameon=False)
    figure.tight_layout()
    return figure


def draw_step(pyplot, data):
    figure, panels = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    colours = {"typical": "black", "slow": "tab:blue", "fast": "tab:red"}
    for index, (axes, title) in enumerate(zip(panels, ("code 0 to 255", "code 255 to 0"))):
        # the band is a pixel high at full swing, so an inset shows it around the final values
        inset = axes.inset_axes((0.36, 0.1, 0.6, 0.4) if index == 0 else (0.36, 0.5, 0.6, 0.4))
        finals = []
        for corner, steps in data.items():
            step = steps[index]
            colour = colours[corner]
            times = [time * 1e9 for time, _ in step["trace"]]
            currents = [current * 1e6 for _, current in step["trace"]]
            for where in (axes, inset):
                where.axhspan((step["final"] - settling.band()) * 1e6, (step["final"] + settling.band()) * 1e6,
                              color=colour, alpha=0.2, linewidth=0)
                where.plot(times, currents, color=colour, linewidth=1, label=corner if where is axes else None)
            finals.append(step["final"] * 1e6)
        margin = 3 * settling.band() * 1e6
        inset.set_xlim(0, STEP_VIEW[1] * 1e9)
        inset.set_ylim(min(finals) - margin, max(finals) + margin)
        inset.tick_params(labelsize=7)
        inset.grid(alpha=0.3)
        axes.set_xlim(STEP_VIEW[0] * 1e9, STEP_VIEW[1] * 1e9)
        axes.set_xlabel(f"time from step, {title} (ns)")
        axes.grid(alpha=0.3)
    # the switching glitch of the first few ns runs far off scale, and is clipped to keep the step readable
    top = max(step["final"] for steps in data.values() for step in steps) * 1e6
    panels[0].set_ylim(-0.06 * top, 1.1 * top)
    panels[0].set_ylabel("output current (uA)")
    figure.legend(*panels[0].get_legend_handles_labels(), loc="upper center", ncol=3, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return figure


def draw(data, out, source):
    try:
        import matplotlib
    except ImportError:
        raise RunError("matplotlib is missing (make datasheet-plots installs it)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # every plot is drawn to a side file first, so a failure leaves the old set whole
    drawers = (draw_transfer, draw_compliance, draw_step)
    keys = ("transfer", "compliance", "step")
    parts = [out / f".{name}.part" for name in PLOTS]
    try:
        for drawer, key, part in zip(drawers, keys, parts):
            figure = drawer(pyplot, data[key])
            figure.savefig(part, format="png", dpi=DPI,
                           metadata={"Description": f"drawn by doc/plots.py from {source}"})
            pyplot.close(figure)
        for part, name in zip(parts, PLOTS):
            os.replace(part, out / name)
    finally:
        for part in parts:
            part.unlink(missing_ok=True)
    return [out / name for name in PLOTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/idac", help="sign-off run folder")
    parser.add_argument("--staircases", default="build/linearity/sim", help="run folder of make linearity")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise RunError(f"{out}: no such output folder")
        data, folders = load(args.run, args.staircases)
        for folder in folders:
            print(f"read {folder}")
        for path in draw(data, out, f"{args.run} and {args.staircases}"):
            print(f"wrote {path}")
    except (RunError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
