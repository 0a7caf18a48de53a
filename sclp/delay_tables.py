"""Delay tables of the clock generator's gates from ngspice sweeps.

Writes build/tables/delay_<corner>.csv: propagation delay and output slew
of an sg13_lv inverter and two-input NOR against channel length and load.
"""

import argparse
import re
import sys
from pathlib import Path

from . import spice

# widths in um, with the nor2 series pull-up at twice the inverter's pmos width
CELLS = {
    "inv": {"wn": 0.3, "wp": 0.6},
    "nor2": {"wn": 0.3, "wp": 1.2},
}

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
LOADS_FF = [10, 50, 100, 200, 300, 400]
INPUT_EDGE_NS = 1.0
HALF_PERIOD_US = 2.0

COLUMNS = ["cell", "wn_um", "wp_um", "l_um", "cload_ff", "tin_ns",
           "tphl_ns", "tplh_ns", "tfall_ns", "trise_ns"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def groups():
    # one deck a cell and length, because a deck's run time grows with the square of its gate count
    for cell, size in CELLS.items():
        for length in LENGTHS_UM:
            yield cell, size, length


def gate_lines(index, cell, size, length):
    wn, wp = size["wn"], size["wp"]
    out = f"o{index}"
    if cell == "inv":
        return [
            f"xp{index} {out} in vdd vdd sg13_lv_pmos w={wp}u l={length}u ng=1",
            f"xn{index} {out} in 0 0 sg13_lv_nmos w={wn}u l={length}u ng=1",
        ]
    # switching input drives the pmos next to the output; the other input is held low
    mid = f"m{index}"
    return [
        f"xpa{index} {out} in {mid} vdd sg13_lv_pmos w={wp}u l={length}u ng=1",
        f"xpb{index} {mid} 0 vdd vdd sg13_lv_pmos w={wp}u l={length}u ng=1",
        f"xna{index} {out} in 0 0 sg13_lv_nmos w={wn}u l={length}u ng=1",
        f"xnb{index} {out} 0 0 0 sg13_lv_nmos w={wn}u l={length}u ng=1",
    ]


def deck_text(corner, cell, size, length):
    vdd = spice.CORNERS[corner]["vdd"]
    half = HALF_PERIOD_US * 1e-6
    edge = INPUT_EDGE_NS * 1e-9
    lines = [
        f"delay table {corner} {cell} l={length}u",
        spice.header(corner),
        ".options method=gear reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} 100n {edge} {edge} {half} {2 * half})",
    ]
    for index, load in enumerate(LOADS_FF):
        lines += gate_lines(index, cell, size, length)
        lines.append(f"cl{index} o{index} 0 {load}f")

    high, mid, low = 0.8 * vdd, 0.5 * vdd, 0.2 * vdd
    # a print step of a few ns leaves the time step to the truncation error, which is 8 times
    # faster than a sub-ns step and moves no delay by more than a few percent
    lines.append(f".tran 2n {2 * half + 100e-9}")
    for index, _ in enumerate(LOADS_FF):
        out = f"v(o{index})"
        lines += [
            f".meas tran tphl{index} trig v(in) val={mid} rise=1 targ {out} val={mid} fall=1",
            f".meas tran tplh{index} trig v(in) val={mid} fall=1 targ {out} val={mid} rise=1",
            f".meas tran tf{index} trig {out} val={high} fall=1 targ {out} val={low} fall=1",
            f".meas tran tr{index} trig {out} val={low} rise=1 targ {out} val={high} rise=1",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_deck(folder, corner, cell, size, length):
    name = f"delay_{corner}_{cell}_{length:g}"
    try:
        log = spice.simulate(deck_text(corner, cell, size, length), folder, name)
    except spice.SimulationError as error:
        sys.exit(f"delay_tables: {error}")
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, Path(folder) / f"{name}.sp"


def read(values, name, deck):
    if name not in values:
        sys.exit(f"{name} could not be read from {deck}")
    value = values[name]
    if not value > 0:
        sys.exit(f"{name} = {value} in {deck} is not a delay")
    return value * 1e9


def build(corner, folder, tables):
    rows = []
    for cell, size, length in groups():
        values, deck = run_deck(folder, corner, cell, size, length)
        for index, load in enumerate(LOADS_FF):
            measured = [read(values, f"{kind}{index}", deck)
                        for kind in ("tphl", "tplh", "tf", "tr")]
            rows.append([cell, size["wn"], size["wp"], length, load, INPUT_EDGE_NS] + measured)

    path = tables / f"delay_{corner}.csv"
    with path.open("w") as table:
        table.write(",".join(COLUMNS) + "\n")
        for row in rows:
            text = [str(item) if isinstance(item, str) else f"{item:.4g}" for item in row]
            table.write(",".join(text) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables", help="table folder")
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="corner to build (default: all)")
    arguments = parser.parse_args()

    tables = Path(arguments.out)
    folder = tables / "delay_decks"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or list(spice.CORNERS):
        print(build(corner, folder, tables))


if __name__ == "__main__":
    main()
