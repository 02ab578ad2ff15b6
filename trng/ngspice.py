"""Running ngspice from the project's command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(r"(?i)^\s*(error\b|.*\bfailed!|.*\bno such vector\b|.*\btimestep too small\b"
                     r"|.*\bsingular matrix\b|.*\bcould not find a valid modelname\b|.*\bunknown subckt\b)")


class SimulationError(RuntimeError):
    pass


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this through signoff")
    return value


def run(deck, folder, name, root=None):
    """Write the deck, run ngspice in batch mode on one thread, and return what it printed."""
    folder = Path(folder)
    root = Path(root or Path.cwd()).resolve()
    # Start ngspice as signoff starts it for a deck, and let the project's
    # includes resolve from its root. Without hsa behaviour the kit's mismatch
    # parameters draw a far smaller spread.
    (folder / ".spiceinit").write_text("\n".join([
        "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa", "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath '{root}' )", ""]))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line.strip() for line in text.splitlines() if FAILURE.match(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {bad[0] if bad else f'exit {done.returncode}'}")
    return text


def measures(text):
    """The values of meas results and echoed figures, by lower-case name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line) or MEASURE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise SimulationError(f"{match[1]} is not a number: {line.strip()}")
            values[match[1].lower()] = number
    return values


def need(values, *names):
    """The named values, or an error naming the first that is missing."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[name.lower()] for name in names]
