"""ngspice runs outside signoff's own decks: the sizing tables on the kit's models, and the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "temp": 27, "vdd": 1.2},
    "ss": {"process": "ss", "temp": -20, "vdd": 1.08},
    "ff": {"process": "ff", "temp": 85, "vdd": 1.32},
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SystemExit("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner):
    models = kit_root() / "libs.tech/ngspice/models"
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ])


# ngspice says these and goes on, or exits with 0
FAILURES = ("source stepping failed", "Timestep too small", "simulation(s) aborted")


class SimulationError(Exception):
    pass


def simulate(deck, folder, name, kit_init=True):
    """Runs one deck in its own folder on one thread and returns its log. Any ngspice error, or an operating
    point that fell back on a transient one, fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kit_init:
        osdi = kit_root() / "libs.tech/ngspice/osdi/psp103.osdi"
        (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{osdi}'\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"^\s*error", line, re.IGNORECASE) or any(mark in line for mark in FAILURES)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed on {folder / name}.sp ({reason}), see {name}.log")
    return log


def run(deck, folder, name):
    """Runs one deck and returns the columns that its wrdata line wrote to NAME.dat."""
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    simulate(deck, folder, name)
    if not data.exists():
        raise SimulationError(f"{data} was not written")
    values = np.loadtxt(data, ndmin=2)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{data} holds no finite values")
    return values
