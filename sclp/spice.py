"""Standalone ngspice runs on the kit's models, for the sizing tables."""

import os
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


def run(deck, folder, name):
    """Runs one deck in its own folder and returns the columns that its wrdata line wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech/ngspice/osdi/psp103.osdi"
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{osdi}'\n")
    (folder / f"{name}.sp").write_text(deck)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"ngspice failed on {folder / name}.sp, see {name}.log")
    values = np.loadtxt(data, ndmin=2)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SystemExit(f"{data} holds no finite values")
    return values
