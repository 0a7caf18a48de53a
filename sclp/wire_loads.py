"""Compares the estimated wire loads of the benches with the wiring that the drawn macro's extraction adds to each
net between its blocks: the macro's capacitance on the net, coupling included, less what the leaf blocks' own
extractions hold on the pins that the net joins."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .fold import device, lines_of, value
from .held import subcircuit

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit/sc_lowpass.spice"
LOADS = ROOT / "bench/wire_loads.spice"
SUPPLIES = {"vdd", "vss"}


class LoadError(Exception):
    pass


def capacitance(path):
    """Pins of the extracted subcircuit and the capacitance on each net, every capacitor counted on both ends."""
    pins, total = None, defaultdict(float)
    for line in lines_of(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            pins = fields[2:]
        elif fields[0][0] in "Cc":
            for net in fields[1:3]:
                total[net] += value(fields[3])
    if pins is None:
        raise LoadError(f"{path} holds no .subckt")
    return pins, total


def estimates(text):
    """{net: farads} of the cw_ capacitors, with xdut's inner nets by their own names."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"cw_\w+\s+(\S+)\s+vss\s+\{([-+0-9.eE]+)\s*\*\s*wireloads\}\s*$", line.strip())
        if match:
            found[re.sub(r"^xdut\.", "", match.group(1))] = float(match.group(2))
        elif line.lower().startswith("cw_"):
            raise LoadError(f"cannot read the wire load '{line.strip()}'")
    return found


def wiring(top_text, extracted):
    """{net: farads} that the macro adds to each net of its top level, supplies left out."""
    pins, body = subcircuit(top_text, "sc_lowpass")
    _, macro = capacitance(Path(extracted) / "sc_lowpass.spice")
    nets, leaves = set(pins), defaultdict(float)
    for line in body:
        if not line.lower().startswith("x"):
            continue
        name, connected, model, params = device(line)
        if params:
            continue
        leaf_pins, leaf = capacitance(Path(extracted) / f"{model}.spice")
        if len(leaf_pins) != len(connected):
            raise LoadError(f"{name} joins {len(connected)} nets, {model} has {len(leaf_pins)} pins")
        for pin, net in zip(leaf_pins, connected):
            leaves[net] += leaf.get(pin, 0.0)
            nets.add(net)
    return {net: macro.get(net, 0.0) - leaves[net] for net in sorted(nets - SUPPLIES)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"),
                        help="folder with Magic's netlists of the macro and of its four blocks")
    args = parser.parse_args()
    try:
        added = wiring(TOP.read_text(), args.extracted)
        guessed = estimates(LOADS.read_text())
    except (LoadError, OSError) as error:
        sys.exit(f"wire_loads: {error}")
    short = []
    print(f"{'net':8s} {'estimate fF':>12s} {'extracted fF':>13s}")
    for net, farads in added.items():
        estimate = guessed.get(net)
        shown = "none" if estimate is None else f"{estimate * 1e15:.1f}"
        print(f"{net:8s} {shown:>12s} {farads * 1e15:13.1f}")
        if estimate is None or estimate < farads:
            short.append(net)
    if short:
        sys.exit(f"wire_loads: estimates missing or under the extraction on {', '.join(short)}")


if __name__ == "__main__":
    main()
