"""Time-step breakpoints of the filter benches after each clk edge, and the check that every phase edge lies
among them."""

import csv
import re
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
PINS = ROOT / "bench" / "filter_pins.spice"

# offsets from the middle of each clk edge, where no corner of the clk source lies
STEP_S = 20e-9
COUNT = 32
WINDOW_S = STEP_S * (COUNT - 1)
# an edge must leave one step before the window ends, because the phase drivers are still switching
GUARD_S = STEP_S
PERIOD_S = 25e-6
CLK_EDGE_S = 5e-9

# the latest edge allowed must lie this many times beyond the gate chain at ss_cold
MARGIN = 1.4
CAP_WCS = 1.1
# gate capacitance per area for the loads of the chain estimate
GATE_FF_PER_UM2 = 15.0

# longest chain of clkgen, from the fall of clk to the rise of p2: stage, cell, channel length in um,
# output edge, load in fF (capacitors and wires, and gate area in um2 of the next stage)
CHAIN = [
    ("ckn", "inv", 0.13, "rise", 2, 0.2),
    ("x", "nor2", 0.13, "fall", 5, 0.5),
    ("xb", "inv", 0.13, "rise", 5, 0.2),
    ("n1", "nor2", 0.13, "fall", 0, 0.12),
    ("a1", "inv", 0.13, "rise", 2, 9.64),
    ("d1", "inv", 0.13, "fall", 402, 0.45),
    ("r1", "inv", 1.0, "rise", 0, 0.12),
    ("s1", "inv", 0.13, "fall", 2, 5.7),
    ("f1", "inv", 8.0, "rise", 202, 0.45),
    ("g1", "inv", 1.0, "fall", 2, 0.51),
    ("v1", "inv", 0.13, "rise", 0, 0.39),
    ("p1", "inv", 0.13, "fall", 120 / 3.33, 0.12),
    ("n2", "nor2", 0.13, "rise", 0, 0.12),
    ("a2", "inv", 0.13, "fall", 2, 9.64),
    ("d2", "inv", 16.0, "rise", 402, 0.45),
    ("r2", "inv", 1.0, "fall", 2, 0.12),
    ("s2", "inv", 0.13, "rise", 2, 5.7),
    ("f2", "inv", 0.13, "fall", 202, 0.45),
    ("g2", "inv", 1.0, "rise", 2, 0.51),
    ("v2", "inv", 0.13, "fall", 0, 0.39),
    ("p2", "inv", 0.13, "rise", 130 / 3.33, 0),
]


class EdgeError(Exception):
    pass


def offsets():
    """Breakpoint offsets from the middle of a clk edge."""
    return STEP_S * np.arange(COUNT)


def pulse_value(field, period):
    """A number with an optional unit, or {period / 2} with an optional added number, in seconds."""
    number = r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)"
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(number, field, re.IGNORECASE)
    if match:
        return float(match.group(1)) * scale[match.group(2).lower()]
    match = re.fullmatch(r"\{\s*period\s*/\s*2\s*(?:\+\s*" + number + r")?\s*\}", field, re.IGNORECASE)
    if not match:
        raise EdgeError(f"cannot read the pulse field '{field}'")
    added = float(match.group(1)) * scale[match.group(2).lower()] if match.group(1) else 0.0
    return period / 2 + added


def deck_offsets(path=PINS, period=PERIOD_S):
    """Breakpoint offsets that the pulse sources of the bench pins give at one clock period, from the middle of
    a clk edge."""
    corners = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^vbreak\w*\s+\S+\s+\S+\s+pulse\((.*)\)", line.strip(), re.IGNORECASE)
        if not match:
            continue
        fields = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))
        if len(fields) != 7:
            raise EdgeError(f"{path}: cannot read the pulse of '{line.strip()}'")
        _, _, delay, rise, fall, width, repeat = (pulse_value(field, period) for field in fields)
        if abs(repeat - period / 2) > 1e-12:
            raise EdgeError(f"{path}: '{line.strip()}' does not repeat every clk edge")
        start = (delay - CLK_EDGE_S / 2) % (period / 2)
        corners += [start, start + rise, start + rise + width, start + rise + width + fall]
    return np.sort(np.array(corners))


def table_delay(rows, cell, length, edge, load):
    """Delay in s from a delay table, interpolated in load and clamped at its smallest load."""
    column = "tplh_ns" if edge == "rise" else "tphl_ns"
    points = sorted((float(row["cload_ff"]), float(row[column])) for row in rows
                    if row["cell"] == cell and abs(float(row["l_um"]) - length) < 1e-9)
    if not points:
        raise EdgeError(f"the delay table has no {cell} of l = {length} um")
    loads, delays = zip(*points)
    if load > loads[-1] * 1.2:
        raise EdgeError(f"{load:.0f} fF lies beyond the delay table's loads")
    if load <= loads[-1]:
        return 1e-9 * float(np.interp(load, loads, delays))
    slope = (delays[-1] - delays[-2]) / (loads[-1] - loads[-2])
    return 1e-9 * (delays[-1] + slope * (load - loads[-1]))


def chain_delay(table):
    """The delay of the clock generator's longest chain from a delay table, with capacitors at wcs."""
    table = Path(table)
    if not table.is_file():
        raise EdgeError(f"{table} is missing (make tables)")
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    total = 0.0
    for _, cell, length, edge, fixed, gate_area in CHAIN:
        load = CAP_WCS * (fixed + GATE_FF_PER_UM2 * gate_area)
        total += table_delay(rows, cell, length, edge, load)
    return total


def phase_edges(time, clk, phases, level):
    """Delay of each phase edge after the clk edge before it, as (phase, clk edge time, delay) rows, for every clk
    edge that leaves a whole window before the end of the waveform."""
    clk_edges = np.sort(np.concatenate([measure.crossings(time, clk, level, rising=True),
                                        measure.crossings(time, clk, level, rising=False)]))
    clk_edges = clk_edges[clk_edges < time[-1] - WINDOW_S]
    if len(clk_edges) < 2:
        raise EdgeError("fewer than two clk edges")
    rows = []
    for name, wave in phases.items():
        edges = np.sort(np.concatenate([measure.crossings(time, wave, level, rising=True),
                                        measure.crossings(time, wave, level, rising=False)]))
        for index, start in enumerate(clk_edges):
            stop = clk_edges[index + 1] if index + 1 < len(clk_edges) else time[-1]
            inside = edges[(edges > start) & (edges <= stop)]
            if len(inside) != 1:
                raise EdgeError(f"{name} has {len(inside)} edges after the clk edge at {start * 1e6:.4f} us, "
                                f"not one")
            rows.append((name, start, inside[0] - start))
    return rows


def check(path):
    """Fails when a p1 or p2 edge lies outside the breakpoint windows, and returns the latest edge's delay."""
    time, waves = measure.read_columns(path, ["clk", "p1", "p2"])
    swing = waves["clk"].max() - waves["clk"].min()
    if swing < 0.5:
        raise EdgeError(f"{path}: clk does not toggle")
    level = waves["clk"].min() + swing / 2
    rows = phase_edges(time, waves["clk"], {"p1": waves["p1"], "p2": waves["p2"]}, level)
    limit = WINDOW_S - GUARD_S
    late = [row for row in rows if row[2] > limit]
    if late:
        name, start, delay = max(late, key=lambda row: row[2])
        raise EdgeError(f"{path}: {name} switches {delay * 1e9:.1f} ns after the clk edge at {start * 1e6:.4f} us, "
                        f"beyond the breakpoint windows ({len(late)} such edges; the windows allow "
                        f"{limit * 1e9:.0f} ns). Widen the windows in the bench pins and in sclp/breakpoints.py")
    return max(row[2] for row in rows)
