"""Plots for the datasheet: the frequency response and the 1 kHz samples at tt from a finished signoff run, and the
model's response and THD from the files of make model-response and make model-thd."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import capacitors, post

RUN = Path("build/signoff/sc_lowpass/spec")


def finish(figure, axis, out, xlabel, ylabel, title, legend_loc="best"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc=legend_loc)
    figure.tight_layout()
    figure.savefig(out)


def response_plot(out, run, bench="filter_stop"):
    """The counts' ideal response at the bench's clock with the stopband points of the run, each hung from the
    ideal passband gain, because the stopband benches give attenuation against the passband tone."""
    clock_hz, pass_hz = post.BENCHES[bench]
    frequency = np.linspace(pass_hz / 10, 0.475 * clock_hz, 800)
    gain = capacitors.gain_db(frequency, clock_hz=clock_hz)
    reference = float(capacitors.gain_db(pass_hz, clock_hz=clock_hz))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(frequency / 1e3, gain, label=f"ideal sampled response of the counts, {clock_hz / 1e3:g} kHz clock")
    for corner, points in sorted(post.stop_points(run, bench).items()):
        points.sort()
        axis.plot([f / 1e3 for f, _ in points], [reference - a for _, a in points], "o",
                  label=f"transistors, {corner}, sc_core extracted")
    axis.axhline(reference - 28, color="grey", linestyle=":", label=f"28 dB below the {pass_hz:g} Hz gain")
    axis.set_ylim(-70, 5)
    finish(figure, axis, out, "frequency (kHz)", "gain (dB)", f"{bench}, signoff run signoff/sc_lowpass.toml",
           "lower left")


def samples_plot(out, data):
    falling, vin, rising, output = post.converter_samples(data)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(falling * 1e3, vin, ".", label="vin at the falling clk edges")
    axis.plot(rising * 1e3, output, ".", label="converter samples of vout")
    finish(figure, axis, out, "time (ms)", "voltage (V)",
           "filter_1k at tt, signoff run signoff/sc_lowpass.toml, sc_core extracted")


def read_csv(path, columns):
    """Rows of a model sweep file whose columns all hold numbers; failed rows are left out."""
    lines = Path(path).read_text().splitlines()
    header = lines[0].split(",")
    if header[:len(columns)] != list(columns):
        raise SystemExit(f"{path} has columns {header}, expected {list(columns)}")
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(value) for value in line.split(",")[:len(columns)]])
        except ValueError:
            continue
    if not rows:
        raise SystemExit(f"{path} holds no finished run")
    return np.array(rows)


def model_response_plot(out, table, run=None):
    gain = post.gain_points(run).get("tt") if run is not None else None
    stops = sorted(post.stop_points(run).get("tt", [])) if run is not None else []
    model_curve(out, table, gain, stops, 1e3, ("filter_1k", "filter_stop"), "40 kHz clock")


def model_half_response_plot(out, table, gain=None, stops=()):
    model_curve(out, table, gain, stops, 500.0, ("half_rate_gain", "half_rate_stop"), "20 kHz clock, half high")


def model_curve(out, table, gain, stops, pass_hz, benches, rate):
    """The model's curve against the ideal one, with the transistors' passband gain and their attenuation hung
    from it, because the stopband benches give attenuation against the passband tone."""
    rows = read_csv(table, ["frequency_hz", "model_gain_db", "ideal_gain_db"])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(rows[:, 0] / 1e3, rows[:, 2], color="grey", linewidth=1, label="ideal sampled response of the counts")
    axis.plot(rows[:, 0] / 1e3, rows[:, 1], ".-", label="model, tt parameters")
    if gain is not None:
        axis.plot([pass_hz / 1e3], [gain], "s", color="C3", label=f"transistors, tt, {benches[0]}")
        if stops:
            axis.plot([f / 1e3 for f, _ in stops], [gain - a for _, a in stops], "o", color="C3",
                      label=f"transistors, tt, {benches[1]}")
    axis.set_ylim(-70, 5)
    finish(figure, axis, out, "frequency (kHz)", "gain (dB)",
           f"real-number model in Icarus, {rate}, make model-response", "lower left")


def model_thd_plot(out, table, run=None):
    rows = read_csv(table, ["amplitude_mv", "gain_db", "thd_dbc"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(rows[:, 0], rows[:, 2], "o-", label="model, tt parameters, 1 kHz")
    log = None if run is None else Path(run, "filter_1k/tt/post.log")
    transistors = post.logged_figure(log, "thd_dbc") if log is not None and log.is_file() else None
    if transistors is not None:
        axis.plot([250], [transistors], "s", color="C3", label="transistors, tt, filter_1k")
    axis.axhline(-55, color="grey", linestyle=":", label="-55 dBc")
    finish(figure, axis, out, "input amplitude (mV peak)", "THD (dBc)", "real-number model in Icarus, make model-thd")


def thd_compare_plot(out, table):
    rows = read_csv(table, ["amplitude_mv", "model_thd_dbc", "transistor_thd_dbc"])
    figure, axis = plt.subplots(figsize=(5, 3), dpi=80)
    axis.plot(rows[:, 0], rows[:, 1], "o-", label="model, tt parameters")
    axis.plot(rows[:, 0], rows[:, 2], "s--", color="C3", label="transistors, tt, filter_1k")
    finish(figure, axis, out, "input amplitude (mV peak)", "THD at 1 kHz (dBc)", "make model-thd-compare")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-only", action="store_true",
                        help="draw only the model's plots, with transistor points if the run folder exists")
    args = parser.parse_args()
    run = Path(args.run)
    out = Path(args.out)
    model_response_plot(out / "model_response.png", out / "model_response.csv", run if run.is_dir() else None)
    model_thd_plot(out / "model_thd.png", out / "model_thd.csv", run if run.is_dir() else None)
    if args.model_only:
        return
    if not run.is_dir():
        raise SystemExit(f"{run} is missing: the response and samples plots need a finished signoff run")
    response_plot(out / "response.png", run)
    response_plot(out / "response_half.png", run, "half_rate_stop")
    samples_plot(out / "samples_1k.png", run / "filter_1k/tt/filter_1k.dat")


if __name__ == "__main__":
    main()
