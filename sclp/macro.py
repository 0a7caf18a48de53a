"""Runs of the whole macro for command benches, on the netlist and models that signoff hands over."""

import os
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BIAS_DIODE = "@n.xdut.xota1.xmb.nsg13_lv_pmos[ids]"
PERIOD_S = 25e-6
HALF_RATE_PERIOD_S = 50e-6
SimulationError = spice.SimulationError


def signoff_files():
    """The header and netlist that signoff wrote for this corner and sample, and the run folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def idle_deck(header, netlist, code, duration, half=False):
    """The macro with its pins as in the filter benches, vin held at agnd, at one trim code and either rate."""
    return "\n".join([
        f"sc_lowpass idle at trim code {code}" + " at the half rate" * half,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuit/sc_lowpass.spice",
        f".include {ROOT}/bench/filter_pins.spice",
        f".param code={code}",
        *[f".param half=1 period={HALF_RATE_PERIOD_S:g}"] * half,
        "vsignal signal 0 {vagnd}",
        ".control",
        f"save v(clk) i(vsupply) {BIAS_DIODE}",
        f"tran 0.5u {duration}",
        f"wrdata idle.dat v(clk) i(vsupply) {BIAS_DIODE}",
        ".endc",
        ".end",
    ]) + "\n"


def run(deck, folder, name):
    """Runs a deck that includes signoff's header, whose start-up file signoff's environment supplies."""
    for old in Path(folder).glob("*.dat"):
        old.unlink()
    return spice.simulate(deck, folder, name, kit_init=False)


def idle_currents(header, netlist, folder, code, periods=6, settle_periods=2, half=False):
    """Supply current and the current of OTA1's bias diode xmb (I_REF with half low) at one code, averaged over
    whole clock periods after the settling ones."""
    period = HALF_RATE_PERIOD_S if half else PERIOD_S
    run(idle_deck(header, netlist, code, periods * period, half), folder, f"idle_code{code}")
    time, waves = measure.read_columns(Path(folder) / "idle.dat", ["clk", "supply", "reference"])
    level = (waves["clk"].max() + waves["clk"].min()) / 2
    edges = measure.crossings(time, waves["clk"], level, rising=True)
    start, stop = measure.whole_periods(edges, settle_periods * period, time[-1])
    supply = -measure.average(time, waves["supply"], start, stop) * 1e6
    reference = measure.average(time, waves["reference"], start, stop) * 1e6
    if not np.isfinite(supply) or not np.isfinite(reference):
        raise SimulationError("supply or reference current is not finite")
    return supply, abs(reference)
