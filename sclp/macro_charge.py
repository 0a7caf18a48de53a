"""The macro's command bench: the capacitance matrix of the extracted macro in each phase, with every coupling
between its blocks, and what it does to the response."""

import sys

from . import charge, core_charge, macro

# the macro's own name of each net of the charge equations
NAMES = {net: f"xcore_{net}" for net in charge.NETS} | {"vin": "vin", "u1": "u1", "u2": "vout", "vg1": "vg1",
                                                         "vg2": "vg2"}
PINS = ("clk", "en", "half", "trim0", "trim1", "trim2", "trim3")


def deck(header, netlist, ports, phase):
    """en low, so that the OTAs carry no current and the sources see capacitance alone, and every clock line
    forced to its level in the phase over clkgen's own drive."""
    lines = [f"sc_lowpass capacitance matrix, switches held in phase {phase}",
             f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "vreference agnd 0 {vagnd}"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    lines += [f"v{clock} {clock} 0 {{vdd * {int(high)}}}" for clock, high in core_charge.phase_levels(phase).items()]
    lines += [f"vd_{net} {NAMES[net]} 0 dc {{vagnd}} ac 0" for net in charge.NETS]
    lines.append("xdut " + " ".join(ports) + " sc_lowpass_open")
    return "\n".join(lines + core_charge.matrix_control()) + "\n"


def main():
    try:
        wanted = [NAMES[net] for net in charge.NETS] + list(core_charge.CLOCKS)
        matrices = core_charge.phase_matrices(deck, "sc_lowpass", wanted)
        result = charge.figures(matrices[1], matrices[2])
        couplings = core_charge.coupling_ff(matrices[1], matrices[2])
    except (macro.SimulationError, charge.ChargeError, OSError) as error:
        sys.exit(f"macro_charge: {error}")
    print(f"least attenuation {result['least_atten_db']:.3f} dB, counts alone {result['ideal_least_atten_db']:.3f} dB")
    print(f"atten_shift_db = {result['atten_shift_db']:.4f}")
    print(f"gain_shift_db = {result['gain_shift_db']:.4f}")
    index = charge.NETS.index
    print(f"vin_vg1_ff = {-matrices[1][index('vin'), index('vg1')] * 1e15:.3f}")
    for name, value in couplings.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
