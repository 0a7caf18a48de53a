"""Figures of the filter benches from the waveforms that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import breakpoints, capacitors, measure

# The start transient decays per clock period, so both windows are counted in periods. The THD fit resolves
# every harmonic below half the sample rate, which takes 40 samples at a tone of a fortieth of the clock.
SETTLE_PERIODS = 35
FIT_PERIODS = 40
# vout is read 100 ns before the rising clk edge that ends phase 2, when it has settled for most of the phase and
# the edge's 5 ns ramp has not yet begun
OUTPUT_LEAD_S = 100e-9
# the converter holds its sample from the fall of p2 until its reset 3 us into phase 1
HOLD_READ_S = 1e-6
COLUMNS = ["clk", "vin", "vout", "conv"]
# clock rate and passband tone of each bench
BENCHES = {
    "filter_1k": (40e3, 1e3),
    "filter_stop": (40e3, 1e3),
    "half_rate_gain": (20e3, 500.0),
    "half_rate_stop": (20e3, 500.0),
}


def bench_samples(path, settle_periods=SETTLE_PERIODS):
    """vin at the falling clk edges, with vout just before the rising edge that ends the phase 2 after each and
    the converter's capacitor after that edge, as vin instants, vin, output instants and output under "vout" and
    "conv"."""
    time, waves = measure.read_columns(path, COLUMNS)
    level = (waves["clk"].max() + waves["clk"].min()) / 2
    if waves["clk"].max() - waves["clk"].min() < 0.5:
        raise measure.MeasurementError(f"{path}: clk does not toggle")
    rising = measure.crossings(time, waves["clk"], level, rising=True)
    falling = measure.crossings(time, waves["clk"], level, rising=False)
    falling, rising = paired_edges(falling, rising, settle_periods, 2 * HOLD_READ_S, path)
    vin = measure.sample(time, waves["vin"], falling)
    before = rising - OUTPUT_LEAD_S
    after = rising + HOLD_READ_S
    return {"vout": (falling, vin, before, measure.sample(time, waves["vout"], before)),
            "conv": (falling, vin, rising, measure.sample(time, waves["conv"], after))}


def converter_samples(path, settle_periods=SETTLE_PERIODS):
    return bench_samples(path, settle_periods)["conv"]


def paired_edges(falling, rising, settle_periods=SETTLE_PERIODS, guard=0.0, source="samples"):
    """Falling edges after the settling periods, each with the rising edge that ends the phase 2 after it."""
    if len(rising) < 2:
        raise measure.MeasurementError(f"{source}: fewer than two rising clk edges")
    period = float(np.median(np.diff(rising)))
    settle = settle_periods * period
    rising = rising[rising > settle]
    falling = falling[(falling > settle) & (falling < rising[-1] - guard)] if len(rising) else falling[:0]
    if len(falling) < FIT_PERIODS:
        raise measure.MeasurementError(f"{source}: only {len(falling)} clock periods after the first "
                                       f"{settle_periods}, the fit needs {FIT_PERIODS}")
    gaps = np.flatnonzero(np.diff(falling) > 1.5 * period)
    if len(gaps):
        raise measure.MeasurementError(f"{source}: no falling clk edge for {np.diff(falling)[gaps[0]]:.3g} s "
                                       f"after {falling[gaps[0]]:.6g} s")
    rising = np.array([rising[rising > edge][0] for edge in falling])
    late = np.flatnonzero(rising - falling > period)
    if len(late):
        raise measure.MeasurementError(f"{source}: no rising clk edge within a period of the falling edge at "
                                       f"{falling[late[0]]:.6g} s")
    return falling, rising


def clock_rate(instants):
    return 1 / np.median(np.diff(instants))


def both_readings(reduce, samples, *args):
    """The figures of vout, with those of the converter beside them under conv_ names."""
    result = reduce(*samples["vout"], *args)
    result.update({f"conv_{name}": value for name, value in reduce(*samples["conv"], *args).items()})
    return result


def gain_error(path, frequency=1e3):
    return both_readings(sine_gain, bench_samples(path), frequency)


def checked_rate(instants, expected_hz, source):
    """The clock rate of the samples, which must be the bench's own."""
    rate = clock_rate(instants)
    if abs(rate / expected_hz - 1) > 0.01:
        raise measure.MeasurementError(f"{source}: the clock runs at {rate:.6g} Hz, not {expected_hz:.6g} Hz")
    return rate


def sine_gain(vin_t, vin, out_t, out, frequency=1e3):
    """Gain of the sine fits of the output and input samples, its error against the counts' ideal at the clock
    rate of the samples, and THD."""
    input_amplitude, _, _ = measure.tone_fit(vin_t, vin, [frequency])
    output_amplitude, _, _ = measure.tone_fit(out_t, out, [frequency])
    gain = 20 * np.log10(output_amplitude[0] / input_amplitude[0])
    rate = clock_rate(out_t)
    ideal = float(capacitors.gain_db(frequency, clock_hz=rate))
    thd = measure.distortion_dbc(out_t, out, frequency, rate)
    return {"gain_db": gain, "gain_err_db": gain - ideal, "thd_dbc": thd}


def attenuation(path, stop_hz, pass_hz=1e3):
    return both_readings(two_tone_attenuation, bench_samples(path), stop_hz, pass_hz)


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


def stop_points(run, bench="filter_stop"):
    """Attenuation at each corner and stopband frequency, from the post logs of a stopband bench's runs that
    finished in a signoff run folder."""
    points = {}
    for log in sorted(Path(run, bench).glob("*_fin_*/post.log")):
        corner, frequency = log.parent.name.rsplit("_fin_", 1)
        value = logged_figure(log, "atten_db")
        if value is not None:
            points.setdefault(corner, []).append((float(frequency), value))
    return points


def gain_points(run, bench="filter_1k"):
    """The passband gain of each corner's run of a gain bench in a signoff run folder, from its gain error against
    the ideal at the bench's own clock."""
    clock_hz, pass_hz = BENCHES[bench]
    ideal = float(capacitors.gain_db(pass_hz, clock_hz=clock_hz))
    points = {}
    for log in sorted(Path(run, bench).glob("*/post.log")):
        value = logged_figure(log, "gain_err_db")
        if value is not None:
            points[log.parent.name] = value + ideal
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--fin", type=float, help="stopband tone in Hz (default: $SIGNOFF_FIN)")
    args = parser.parse_args()
    data = Path(args.data or Path(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.dat"))
    clock_hz, pass_hz = BENCHES[args.bench]
    try:
        latest_edge = breakpoints.check(data.with_name("phases.dat"))
        samples = bench_samples(data)
        checked_rate(samples["vout"][2], clock_hz, data)
        if args.bench.endswith("_stop"):
            fin = args.fin if args.fin is not None else os.environ.get("SIGNOFF_FIN")
            if fin is None:
                raise measure.MeasurementError("no stopband frequency given (--fin or SIGNOFF_FIN)")
            result = both_readings(two_tone_attenuation, samples, float(fin), pass_hz)
            names = ["atten_db", "conv_atten_db"]
        else:
            result = both_readings(sine_gain, samples, pass_hz)
            names = ["gain_err_db", "thd_dbc", "conv_gain_err_db", "conv_thd_dbc"]
    except (measure.MeasurementError, breakpoints.EdgeError, ValueError) as error:
        sys.exit(f"{args.bench}: {error}")
    for name in names:
        print(f"{name} = {result[name]:.4f}")
    print(f"phase_edge_ns = {latest_edge * 1e9:.1f}")


if __name__ == "__main__":
    main()
