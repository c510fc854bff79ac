"""Running ngspice on a deck and reading the figures that it prints."""

import math
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def figures(text, wanted):
    """The last value printed under each wanted name. A missing or unreadable figure is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in wanted:
            value = float(match[2])
            if not math.isfinite(value):
                raise SimulationError(f"{match[1]} is not a number: {line.strip()}")
            found[match[1].lower()] = value
    if missing := [name for name in wanted if name not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run(deck, folder, name, wanted, minutes=30):
    """Write and run one deck in folder; return its wanted figures. Any error in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}")
    if trouble := TROUBLE.search(log):
        raise SimulationError(f"ngspice reported '{trouble[0].strip()}' on {path}")
    return figures(log, [name.lower() for name in wanted])
