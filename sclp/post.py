"""Figures of the filter benches from the waveforms that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import breakpoints, capacitors, measure

SETTLE_S = 0.75e-3
# the converter holds its sample from the fall of p2 until its reset 3 us into phase 1
HOLD_READ_S = 1e-6


def converter_samples(path, settle=SETTLE_S):
    """vin at the falling clk edges and the converter's capacitor at the rising ones, over whole periods."""
    time, waves = measure.read_columns(path, ["clk", "vin", "conv"])
    level = (waves["clk"].max() + waves["clk"].min()) / 2
    if waves["clk"].max() - waves["clk"].min() < 0.5:
        raise measure.MeasurementError(f"{path}: clk does not toggle")
    rising = measure.crossings(time, waves["clk"], level, rising=True)
    falling = measure.crossings(time, waves["clk"], level, rising=False)
    falling, rising = paired_edges(falling, rising, settle, 2 * HOLD_READ_S, path)
    vin = measure.sample(time, waves["vin"], falling)
    out = measure.sample(time, waves["conv"], rising + HOLD_READ_S)
    return falling, vin, rising, out


def paired_edges(falling, rising, settle=SETTLE_S, guard=0.0, source="samples"):
    """Falling edges after settle, each with the rising edge that ends the phase 2 after it."""
    rising = rising[rising > settle]
    falling = falling[(falling > settle) & (falling < rising[-1] - guard)] if len(rising) else falling[:0]
    if len(falling) < 8:
        raise measure.MeasurementError(f"{source}: only {len(falling)} clock periods after {settle:g} s")
    rising = np.array([rising[rising > edge][0] for edge in falling])
    return falling, rising


def clock_rate(instants):
    return 1 / np.median(np.diff(instants))


def gain_error(path, frequency=1e3):
    return sine_gain(*converter_samples(path), frequency)


def sine_gain(vin_t, vin, out_t, out, frequency=1e3):
    """Gain of the sine fits of the output and input samples, its error against the counts' ideal, and THD."""
    input_amplitude, _, _ = measure.tone_fit(vin_t, vin, [frequency])
    output_amplitude, _, _ = measure.tone_fit(out_t, out, [frequency])
    gain = 20 * np.log10(output_amplitude[0] / input_amplitude[0])
    ideal = float(capacitors.gain_db(frequency))
    thd = measure.distortion_dbc(out_t, out, frequency, clock_rate(out_t))
    return {"gain_db": gain, "gain_err_db": gain - ideal, "thd_dbc": thd}


def attenuation(path, stop_hz, pass_hz=1e3):
    return two_tone_attenuation(*converter_samples(path), stop_hz, pass_hz)


def two_tone_attenuation(vin_t, vin, out_t, out, stop_hz, pass_hz=1e3):
    input_amplitude, _, _ = measure.tone_fit(vin_t, vin, [pass_hz, stop_hz])
    output_amplitude, _, _ = measure.tone_fit(out_t, out, [pass_hz, stop_hz])
    gains = 20 * np.log10(output_amplitude / input_amplitude)
    return {"atten_db": gains[0] - gains[1], "gain_db": gains[0]}


def logged_figure(log, name):
    for line in Path(log).read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


def stop_points(run):
    """Attenuation at each corner and stopband frequency, from the post logs of the filter_stop runs that
    finished in a signoff run folder."""
    points = {}
    for log in sorted(Path(run, "filter_stop").glob("*_fin_*/post.log")):
        corner, frequency = log.parent.name.rsplit("_fin_", 1)
        value = logged_figure(log, "atten_db")
        if value is not None:
            points.setdefault(corner, []).append((float(frequency), value))
    return points


def gain_points(run):
    """The 1 kHz gain of each corner's filter_1k run in a signoff run folder, from its gain error."""
    points = {}
    for log in sorted(Path(run, "filter_1k").glob("*/post.log")):
        value = logged_figure(log, "gain_err_db")
        if value is not None:
            points[log.parent.name] = value + float(capacitors.gain_db(1e3))
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["filter_1k", "filter_stop"])
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--fin", type=float, help="stopband tone in Hz (default: $SIGNOFF_FIN)")
    args = parser.parse_args()
    data = Path(args.data or Path(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.dat"))
    try:
        latest_edge = breakpoints.check(data.with_name("phases.dat"))
        if args.bench == "filter_1k":
            result = gain_error(data)
            names = ["gain_err_db", "thd_dbc"]
        else:
            fin = args.fin if args.fin is not None else os.environ.get("SIGNOFF_FIN")
            if fin is None:
                raise measure.MeasurementError("no stopband frequency given (--fin or SIGNOFF_FIN)")
            result = attenuation(data, float(fin))
            names = ["atten_db"]
    except (measure.MeasurementError, breakpoints.EdgeError, ValueError) as error:
        sys.exit(f"{args.bench}: {error}")
    for name in names:
        print(f"{name} = {result[name]:.4f}")
    print(f"phase_edge_ns = {latest_edge * 1e9:.1f}")


if __name__ == "__main__":
    main()
