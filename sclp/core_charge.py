"""The core's command bench: the capacitance matrix of sc_core in each phase, and what it does to the response."""

import re
import sys
from pathlib import Path

import numpy as np

from . import capacitors, charge, macro

FREQUENCY_HZ = 100e3
CLOCKS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")


def open_plates(netlist_text):
    """sc_core with its plate nets brought out as ports, so the bench can drive each of them."""
    return open_nets(netlist_text, "sc_core", charge.NETS)


def open_nets(netlist_text, cell, nets):
    """The cell as CELL_open with the nets that are not its ports yet brought out after its own ports."""
    lines = netlist_text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise charge.ChargeError(f"the netlist has no subcircuit {cell}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    ports = header[2:]
    body = lines[end:]
    stop = next((i for i, line in enumerate(body) if re.match(r"\.ends", line, re.I)), None)
    if stop is None:
        raise charge.ChargeError(f"{cell} has no .ends")
    words = {word.lower() for line in body[:stop] if not line.startswith("*") for word in line.split()}
    inner = [net for net in nets if net not in ports]
    absent = [net for net in inner if net not in words]
    if absent:
        raise charge.ChargeError(f"{cell} has no net named {', '.join(absent)}")
    opened = f".subckt {cell}_open " + " ".join(ports + inner)
    return "\n".join(lines[:start] + [opened] + body), ports + inner


def phase_levels(phase):
    """Each clock line high or low with the switches held in one phase."""
    return {clock: (clock.startswith(f"p{phase}") != clock.endswith("b")) for clock in CLOCKS}


def matrix_control():
    """Drives each net's source vd_NET alone and writes the charge on every net per volt to column_NET.dat."""
    lines = [".control"]
    for net in charge.NETS:
        lines.append(f"alter @vd_{net}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        for other in charge.NETS:
            lines.append(f"let q_{other} = -imag(i(vd_{other})) / (2 * pi * {FREQUENCY_HZ:g})")
        lines.append(f"wrdata column_{net}.dat " + " ".join(f"q_{other}" for other in charge.NETS))
        lines.append(f"alter @vd_{net}[acmag] = 0")
    return lines + [".endc", ".end"]


def deck(header, netlist, ports, phase):
    lines = [f"sc_core capacitance matrix, switches held in phase {phase}",
             f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "vreference agnd 0 {vagnd}"]
    lines += [f"v{clock} {clock} 0 {{vdd * {int(high)}}}" for clock, high in phase_levels(phase).items()]
    lines += [f"vd_{net} {net} 0 dc {{vagnd}} ac 0" for net in charge.NETS]
    lines.append("xcore " + " ".join(ports) + " sc_core_open")
    return "\n".join(lines + matrix_control()) + "\n"


def read_matrix(folder):
    """Column j holds the charge of every net per volt on net j."""
    matrix = np.zeros((len(charge.NETS), len(charge.NETS)))
    for column, net in enumerate(charge.NETS):
        path = Path(folder) / f"column_{net}.dat"
        if not path.is_file():
            raise charge.ChargeError(f"{path} was not written")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise charge.ChargeError(f"{path} cannot be read as numbers: {error}") from error
        if data.shape != (1, 2 * len(charge.NETS)):
            raise charge.ChargeError(f"{path} holds {data.shape}, expected one row of {2 * len(charge.NETS)}")
        matrix[:, column] = data[0, 1::2]
    return charge.check_matrix(matrix)


def coupling_ff(matrix1, matrix2):
    """Couplings of the architecture's layout budgets, worst of the two phases where both apply."""
    index = charge.NETS.index

    def between(matrix, a, b):
        return -matrix[index(a), index(b)] * 1e15

    # the unit as drawn at this corner, from C4, whose plates meet nothing else
    unit = between(matrix1, "u1", "vg1") / capacitors.COUNTS["C4"]
    c7 = capacitors.COUNTS["C7"] * unit

    # everything on a virtual-ground island that the OTA must drive besides C1 to C7
    def to_fixed(matrix, island):
        rows = [index(net) for net in island]
        return matrix[rows].sum() * 1e15

    return {
        "top7_vg2_extra_ff": between(matrix2, "top7", "vg2") - c7,
        "top6_top7_ff": between(matrix2, "top6", "top7"),
        "u1_top7_ff": between(matrix2, "u1", "top7"),
        "u1_vg2_ff": max(between(matrix1, "u1", "vg2"), between(matrix2, "u1", "vg2")),
        "vg1_island_ff": to_fixed(matrix2, ("vg1", "bot36")),
        "vg2_island_ff": to_fixed(matrix1, ("vg2", "bot15")),
    }


def phase_matrices(make_deck, cell, nets):
    """Opens the cell of signoff's netlist, runs one deck of make_deck(header, netlist, ports, phase) a phase, and
    returns the matrix of each phase."""
    header, netlist, folder = macro.signoff_files()
    text, ports = open_nets(netlist.read_text(), cell, nets)
    opened = folder / f"{cell}_open.spice"
    opened.write_text(text)
    matrices = {}
    for phase in (1, 2):
        run = folder / f"phase{phase}"
        run.mkdir(parents=True, exist_ok=True)
        macro.run(make_deck(header, opened, ports, phase), run, f"matrix_phase{phase}")
        matrices[phase] = read_matrix(run)
        np.savetxt(run / "matrix.txt", matrices[phase], header=" ".join(charge.NETS))
    return matrices


def main():
    try:
        matrices = phase_matrices(deck, "sc_core", charge.NETS)
        result = charge.figures(matrices[1], matrices[2])
        couplings = coupling_ff(matrices[1], matrices[2])
    except (macro.SimulationError, charge.ChargeError, OSError) as error:
        sys.exit(f"core_charge: {error}")
    print(f"least attenuation {result['least_atten_db']:.3f} dB, counts alone {result['ideal_least_atten_db']:.3f} dB")
    print(f"1 kHz gain {result['gain_1k_db']:.4f} dB, counts alone {result['ideal_gain_1k_db']:.4f} dB")
    print(f"atten_shift_db = {result['atten_shift_db']:.4f}")
    print(f"gain_shift_db = {result['gain_shift_db']:.4f}")
    for name, value in couplings.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
