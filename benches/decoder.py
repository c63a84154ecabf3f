#!/usr/bin/env python3
"""Decoder bench: the code register and decoder drive the real-number DAC model in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import table  # noqa: E402

RTL = ["rtl/idac_decoder.sv", "rtl/idac_register.sv", "rtl/idac_logic.sv"]
MODEL = "model/idac_model.sv"
BENCH = "benches/decoder_tb.sv"
PARAMETERS = "benches/model_nominal.params"
TOP = "decoder_tb"
KIT_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]

# every check the bench makes, so that a bench cut short cannot pass
CHECKS = 11295

_SUMMARY = re.compile(r"^decoder: checks (\d+) failures (\d+) unknown_outputs (\d+)$")
_FAILURE = re.compile(r"^(FATAL|ERROR)\b|^VVP error|^internal error", re.I)


def _setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def summary(text):
    """(checks, failures, unknown_outputs) from the bench's one summary line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("decoder:")]
    if not lines:
        raise MeasureError("the bench printed no summary line")
    if len(lines) > 1:
        raise MeasureError(f"the bench printed {len(lines)} summary lines")
    match = _SUMMARY.match(lines[0])
    if not match:
        raise MeasureError(f"garbled summary line: {lines[0]!r}")
    return tuple(int(number) for number in match.groups())


def _run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise MeasureError(f"{command[0]} cannot be run: {error}") from None
    log.write_text(done.stdout + done.stderr)

    problems = [line.strip() for line in (done.stdout + done.stderr).splitlines() if _FAILURE.search(line)]
    if problems or done.returncode:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise MeasureError(f"{command[0]} failed: {reason}; see {log}")
    return done.stdout


def main(argv=None):
    parser = table.Parser(prog="decoder", description="logic bench in Icarus, run by signoff from the project's root")
    parser.add_argument("--design", action="append", metavar="FILE",
                        help="logic source in place of the RTL, such as the gate-level netlist (repeatable)")
    arguments = parser.parse_args(argv)

    folder = Path(_setting("SIGNOFF_DIR")).resolve()
    kit = Path(_setting("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    design = [ROOT / name for name in arguments.design or RTL]
    sources = [kit / name for name in KIT_MODELS] + design + [ROOT / MODEL, ROOT / BENCH]
    parameters = ROOT / PARAMETERS
    for path in sources + [parameters]:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")

    image = folder / "decoder.vvp"
    if image.exists():
        image.unlink()
    _run(["iverilog", "-g2012", "-s", TOP, f'-DMODEL_PARAMETERS="{parameters.resolve()}"', "-o", str(image),
          *(str(path.resolve()) for path in sources)], folder, folder / "decoder_compile.log")
    if not image.is_file():
        raise MeasureError("iverilog wrote no image")
    output = _run(["vvp", "-n", str(image)], folder, folder / "decoder_run.log")

    checks, failures, unknown_outputs = summary(output)
    if checks < CHECKS:
        raise MeasureError(f"the bench made {checks} checks, {CHECKS} expected")
    return {"failures": failures, "unknown_outputs": unknown_outputs, "checks": checks}


if __name__ == "__main__":
    sys.exit(table.run(main, prog="decoder"))
