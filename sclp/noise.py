"""Output noise of the clocked filter over 0 to 4 kHz, estimated from kT/C and the OTAs' .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate.
Each OTA's input-referred density comes from .noise of the filter held in phase 2, where the two integrators
are separate loops. Its flicker part reaches vout through the sampled transfer of an error held over a whole
period; its white part is folded by the clock into the baseband and enters in each phase as its own sequence.
Every switched capacitor adds kT/C twice a period as charge into its virtual ground.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import capacitors, macro, measure, sampled

BOLTZMANN = 1.380649e-23
BAND_HZ = (1.0, 4e3)


def held_deck(header, netlist):
    return "\n".join([
        "sc_lowpass held in phase 2 for .noise",
        f".include {header}",
        f".include {netlist}",
        f".include {macro.ROOT}/bench/held_filter.spice",
        ".param phase=2",
        ".control",
        "op",
        "let u1_op = v(u1)",
        "let u2_op = v(vout)",
        "echo \"u1_op_v = $&u1_op\"",
        "echo \"u2_op_v = $&u2_op\"",
        "if (u1_op < 0.2) or (u1_op > 0.7) or (u2_op < 0.2) or (u2_op > 0.7)",
        "  echo \"u1 or u2 outside 0.2 to 0.7 V at the operating point\"",
        "  quit 1",
        "end",
        "alter @vbreak1[acmag] = 1",
        "ac dec 50 10 100meg",
        "let loop1 = -v(vg1) / v(gate1)",
        "meas ac ugf1 when vdb(loop1)=0 fall=1",
        "echo \"ugf1_hz = $&ugf1\"",
        "alter @vbreak1[acmag] = 0",
        "alter @vbreak2[acmag] = 1",
        "ac dec 50 10 100meg",
        "let loop2 = -v(vg2) / v(gate2)",
        "meas ac ugf2 when vdb(loop2)=0 fall=1",
        "echo \"ugf2_hz = $&ugf2\"",
        "noise v(u1) vbreak1 dec 20 1 1meg",
        "setplot previous",
        "wrdata ota1.dat inoise_spectrum",
        "noise v(vout) vbreak2 dec 20 1 1meg",
        "setplot previous",
        "wrdata ota2.dat inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def read_spectrum(path):
    frequency, columns = measure.read_columns(path, ["density"])
    density = columns["density"]
    if np.any(density <= 0):
        raise measure.MeasurementError(f"{path} holds densities that are not positive")
    return frequency, density ** 2


def white_level(frequency, psd, upper_hz):
    """The white floor of an input-referred density: its least value between 10 kHz and upper_hz."""
    band = (frequency >= 10e3) & (frequency <= upper_hz)
    if not band.any():
        raise measure.MeasurementError("no points between 10 kHz and the loop crossover")
    return float(psd[band].min())


def estimate(spectra, crossovers, temperature_c, clock_hz=capacitors.CLOCK_HZ):
    """Output rms in volts over the band, with the share of each source."""
    grid = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), 400)
    gains = sampled.transfers(grid)
    half_period = np.exp(1j * np.pi * grid / clock_hz)
    shares = {}

    for index, (frequency, psd) in enumerate(spectra, start=1):
        white = white_level(frequency, psd, crossovers[index - 1] / 2)
        folds = np.pi * crossovers[index - 1] / clock_hz
        flicker = np.clip(np.interp(np.log(grid), np.log(frequency), psd) - white, 0, None)
        held = np.abs(gains[f"e{index}a"] + gains[f"e{index}b"] * half_period) ** 2
        separate = np.abs(gains[f"e{index}a"]) ** 2 + np.abs(gains[f"e{index}b"]) ** 2
        shares[f"ota{index}"] = flicker * held + white * max(folds, 1.0) * separate

    kelvin = temperature_c + 273.15
    farads = {name: value * 1e-12 for name, value in capacitors.capacitances().items()}
    charge = {"q1": farads["C6"] + farads["C3"], "q2": farads["C1"] + farads["C5"] + farads["C7"]}
    shares["ktc"] = sum(2 * (2 * BOLTZMANN * kelvin * farad) / clock_hz * np.abs(gains[source]) ** 2
                        for source, farad in charge.items())

    rms = {name: float(np.sqrt(np.trapezoid(density, grid))) for name, density in shares.items()}
    total = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return total, rms


def main():
    try:
        header, netlist, folder = macro.signoff_files()
        log = macro.run(held_deck(header, netlist), folder, "held")
        crossovers = []
        for name in ("ugf1_hz", "ugf2_hz"):
            found = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"{name} =")]
            if not found:
                raise measure.MeasurementError(f"{name} missing from the noise deck's log")
            crossovers.append(float(found[-1]))
        spectra = [read_spectrum(Path(folder) / name) for name in ("ota1.dat", "ota2.dat")]
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(temperature):
            raise measure.MeasurementError("SIGNOFF_TEMP is not set")
        total, rms = estimate(spectra, crossovers, temperature)
    except (macro.SimulationError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"noise: {error}")
    for name, value in rms.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"out_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
