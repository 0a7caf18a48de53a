"""Plots for the datasheet from a finished signoff run: the frequency response and the 1 kHz samples at tt."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import capacitors, post

RUN = Path("build/signoff/sc_lowpass/spec")


def stop_points(run):
    """Attenuation at each corner and stopband frequency, from the post logs of the runs that finished."""
    points = {}
    for log in sorted(Path(run, "filter_stop").glob("*_fin_*/post.log")):
        corner, frequency = log.parent.name.rsplit("_fin_", 1)
        for line in log.read_text().splitlines():
            if line.startswith("atten_db = "):
                points.setdefault(corner, []).append((float(frequency), float(line.split("=")[1])))
    return points


def response_plot(out, run):
    frequency = np.linspace(100, 19e3, 800)
    gain = capacitors.gain_db(frequency)
    reference = float(capacitors.gain_db(1e3))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(frequency / 1e3, gain, label="ideal sampled response of the counts")
    for corner, points in sorted(stop_points(run).items()):
        points.sort()
        axis.plot([f / 1e3 for f, _ in points], [reference - a for _, a in points], "o",
                  label=f"transistors, {corner}, sc_core extracted")
    axis.axhline(reference - 28, color="grey", linestyle=":", label="28 dB below the 1 kHz gain")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-70, 5)
    axis.set_title("signoff run signoff/sc_lowpass.toml", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def samples_plot(out, data):
    falling, vin, rising, output = post.converter_samples(data)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(falling * 1e3, vin, ".", label="vin at the falling clk edges")
    axis.plot(rising * 1e3, output, ".", label="converter samples of vout")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("filter_1k at tt, signoff run signoff/sc_lowpass.toml, sc_core extracted", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run = Path(args.run)
    response_plot(Path(args.out) / "response.png", run)
    samples_plot(Path(args.out) / "samples_1k.png", run / "filter_1k/tt/filter_1k.dat")


if __name__ == "__main__":
    main()
