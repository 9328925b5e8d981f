# ------------------------------------------------------------------------------
# spice.py -- run one ngspice deck and read what it printed
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .measure import MeasureError

# ngspice keeps going after these, so the log is searched for them. A singular
# matrix at the first iteration of an operating point, which gmin stepping then
# clears, is left out, as the project's own benches show it too; a fallback to a
# transient operating point is a failure.
FAILURES = re.compile(
    r"error|timestep too small|transient op|source stepping failed"
    r"|no convergence|simulation\(s\) aborted|could not find",
    re.IGNORECASE,
)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck_text, folder, name, minutes=10):
    """Write and run one deck in folder; return the name = value lines it printed."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=60 * minutes,
        )
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name}: ngspice timed out after {minutes} min") from error
    text = result.stdout
    log.write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise MeasureError(f"{name}: {line.strip()} (see {log})")

    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed
