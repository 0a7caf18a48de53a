"""Output noise of the clocked filter over its passband (0 to 4 kHz, 0 to 2 kHz at the half rate), estimated
from kT/C and the OTAs' .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate.
Each OTA's input-referred density comes from .noise of the filter held in phase 2 (bench/ota_loop.sp, or
bench/half_rate_loop.sp with half high, to which this module adds the noise analyses). Its flicker part reaches
vout through the sampled transfer of an error held over a whole period. Its white part is sampled at the end of
each phase with the noise bandwidth of that phase's loop, so it is folded with that phase's own crossover and
enters as its own sequence. Every switched capacitor adds kT/C twice a period as charge into its virtual ground.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import capacitors, macro, measure, sampled

BOLTZMANN = 1.380649e-23
BAND_HZ = (1.0, 4e3)
LOOP_DECK = macro.ROOT / "bench/ota_loop.sp"
# deck, band and clock at each rate; the half rate holds half high and halves the band with the clock
RATES = {
    "full": (LOOP_DECK, BAND_HZ, capacitors.CLOCK_HZ),
    "half": (macro.ROOT / "bench/half_rate_loop.sp", (1.0, 2e3), capacitors.CLOCK_HZ / 2),
}
NOISE_LINES = [
    "noise v(u1) vbreak1 dec 20 1 1meg",
    "setplot previous",
    "wrdata ota1.dat inoise_spectrum",
    "noise v(vout) vbreak2 dec 20 1 1meg",
    "setplot previous",
    "wrdata ota2.dat inoise_spectrum",
]


def loop_deck(header, netlist, phase, noise=False, deck=LOOP_DECK):
    """A loop deck at one phase on signoff's header and netlist, with the noise analyses after its own."""
    text = Path(deck).read_text()
    if text.count(".param phase=1\n") != 1:
        raise measure.MeasurementError(f"{deck} needs exactly one line '.param phase=1'")
    if not text.endswith("\n.end\n"):
        raise measure.MeasurementError(f"{deck} does not end with '.end'")
    text = text.replace("$ROOT", str(macro.ROOT)).replace(".param phase=1\n", f".param phase={phase}\n")
    if noise:
        text = text[:-len(".end\n")] + "\n".join([".control", *NOISE_LINES, ".endc", ".end"]) + "\n"
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def crossover(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise measure.MeasurementError(f"{name} missing from the loop deck's log")
    return float(found[-1])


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


def estimate(spectra, crossovers, temperature_c, band=BAND_HZ, clock_hz=capacitors.CLOCK_HZ):
    """Output rms in volts over the band, with the share of each source. crossovers holds each OTA's loop
    crossover in phase 1 and in phase 2."""
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 400)
    gains = sampled.transfers(grid, clock_hz=clock_hz)
    half_period = np.exp(1j * np.pi * grid / clock_hz)
    shares = {}

    for index, (frequency, psd) in enumerate(spectra, start=1):
        phase1_hz, phase2_hz = crossovers[index - 1]
        white = white_level(frequency, psd, phase2_hz / 2)
        flicker = np.clip(np.interp(np.log(grid), np.log(frequency), psd) - white, 0, None)
        held = np.abs(gains[f"e{index}a"] + gains[f"e{index}b"] * half_period) ** 2
        folded = sum(max(np.pi * crossover_hz / clock_hz, 1.0) * np.abs(gains[f"e{index}{phase}"]) ** 2
                     for phase, crossover_hz in (("a", phase1_hz), ("b", phase2_hz)))
        shares[f"ota{index}"] = flicker * held + white * folded

    kelvin = temperature_c + 273.15
    farads = {name: value * 1e-12 for name, value in capacitors.capacitances().items()}
    charge = {"q1": farads["C6"] + farads["C3"], "q2": farads["C1"] + farads["C5"] + farads["C7"]}
    shares["ktc"] = sum(2 * (2 * BOLTZMANN * kelvin * farad) / clock_hz * np.abs(gains[source]) ** 2
                        for source, farad in charge.items())

    rms = {name: float(np.sqrt(np.trapezoid(density, grid))) for name, density in shares.items()}
    total = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return total, rms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", choices=sorted(RATES), default="full", help="clock rate (default: full)")
    args = parser.parse_args()
    deck, band, clock_hz = RATES[args.rate]
    try:
        header, netlist, folder = macro.signoff_files()
        crossovers = [[None, None], [None, None]]
        for phase in (1, 2):
            log = macro.run(loop_deck(header, netlist, phase, noise=phase == 2, deck=deck),
                            Path(folder) / f"phase{phase}", f"held_phase{phase}")
            for ota in (1, 2):
                crossovers[ota - 1][phase - 1] = crossover(log, f"ugf_int{ota}_hz")
        spectra = [read_spectrum(Path(folder) / "phase2" / name) for name in ("ota1.dat", "ota2.dat")]
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(temperature):
            raise measure.MeasurementError("SIGNOFF_TEMP is not set")
        total, rms = estimate(spectra, crossovers, temperature, band, clock_hz)
    except (macro.SimulationError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"noise: {error}")
    for ota in (1, 2):
        for phase in (1, 2):
            print(f"ugf{ota}_phase{phase}_khz = {crossovers[ota - 1][phase - 1] / 1e3:.1f}")
    for name, value in rms.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"out_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
