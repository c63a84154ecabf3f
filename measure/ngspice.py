"""ngspice in batch mode for the command benches, which fail on any error line of the run."""

import re
import subprocess

from . import MeasureError

_LISTED = re.compile(r"^\s*\d+\s*:")
_MODEL_CARD = re.compile(r"^\s*\d+\s*:\s*\.model\s", re.I)

# an operating point that fails falls back to a transient one, which leaves latches undefined
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|transient op|no such (vector|device|parameter|command)|"
                     r"is not available|unable to open|could not find|is not a valid|undefined (parameter|subcircuit)|"
                     r"unknown (subckt|device|model)", re.I)


def run(folder, name, text):
    """Write the deck NAME.cir in folder, run it, keep NAME.log and return ngspice's output."""
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise MeasureError(f"ngspice cannot be run: {error}") from None

    # the expanded listing repeats four model cards for every device, tens of MB on the IP, so they are not kept
    kept = [line for line in done.stdout.splitlines() if not _MODEL_CARD.match(line)]
    log.write_text("\n".join(kept + list(dict.fromkeys(done.stderr.splitlines()))) + "\n")

    lines = done.stdout.splitlines() + done.stderr.splitlines()
    problems = [line.strip() for line in lines if not _LISTED.match(line) and FAILURE.search(line)]
    if problems or done.returncode:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return done.stdout
