"""Runs of the real-number model in Icarus: tones in, the same edge samples and sine fits as the transistor benches."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import capacitors, measure, plots, post
from .macro import ROOT

SOURCES = (ROOT / "model/sc_lowpass_model.sv", ROOT / "model/sc_lowpass_model_tb.sv")
STOP_S = 1.88e-3


class ModelError(Exception):
    pass


def compile_bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sc_lowpass_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def run_tones(binary, params, out, tones, trim=8, stop=STOP_S, offset=0.0, enable=True, half=False):
    """Runs the tone bench with one or two (frequency, amplitude) tones on agnd plus offset, on a 20 kHz clock
    with half high if asked; returns the samples' path."""
    arguments = [f"+params={params}", f"+out={out}", f"+trim={trim}", f"+stop={stop:.9g}", f"+offset={offset:.9g}"]
    if not enable:
        arguments.append("+disable")
    if half:
        arguments.append("+half")
    for index, (frequency, amplitude) in enumerate(tones):
        suffix = "" if index == 0 else str(index + 1)
        arguments += [f"+frequency{suffix}={frequency:.9g}", f"+amplitude{suffix}={amplitude:.9g}"]
    Path(out).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(out).with_suffix(".log").write_text(log)
    failed = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line or "error" in line.lower()]
    if result.returncode != 0 or failed:
        raise ModelError(f"the model run failed: {(failed or [f'exit {result.returncode}'])[0].strip()}")
    if not Path(out).is_file():
        raise ModelError(f"the model run wrote no {out}")
    return Path(out)


def read_samples(path, settle_periods=post.SETTLE_PERIODS):
    """vin at the falling clk edges and vout at the rising edge that ends the phase 2 after each."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    edges = {"fall": [], "rise": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 3 or words[0] not in edges:
            raise measure.MeasurementError(f"{path} line {number} is not 'fall|rise TIME VALUE'")
        try:
            edges[words[0]].append((float(words[1]) * 1e-9, float(words[2])))
        except ValueError as error:
            raise measure.MeasurementError(f"{path} line {number}: {error}") from error
    falling, rising = (np.array(edges[kind]).reshape(-1, 2) for kind in ("fall", "rise"))
    if not np.all(np.isfinite(falling)) or not np.all(np.isfinite(rising)):
        raise measure.MeasurementError(f"{path} holds values that are not finite")
    fall_t, rise_t = post.paired_edges(falling[:, 0], rising[:, 0], settle_periods, source=str(path))
    vin = falling[np.searchsorted(falling[:, 0], fall_t), 1]
    out = rising[np.searchsorted(rising[:, 0], rise_t), 1]
    return fall_t, vin, rise_t, out


def ideal_db(frequency, half=False):
    """The counts' sampled response at the clock of either rate."""
    return float(capacitors.gain_db(frequency, clock_hz=capacitors.CLOCK_HZ / rate_plan(half)["stretch"]))


def gain_1k(binary, params, folder, amplitude=0.25, frequency=1e3, trim=8, half=False):
    """The model's figures at one tone, reduced as filter_1k is (or half_rate_gain, with half), whose post takes
    the ideal at the clock of the samples."""
    stretch = 2 if half else 1
    name = f"tone_{'half_' if half else ''}{frequency:g}hz_{amplitude * 1e3:g}mv.txt"
    path = run_tones(binary, params, Path(folder) / name, [(frequency, amplitude)], trim, stop=STOP_S * stretch,
                     half=half)
    return post.sine_gain(*read_samples(path), frequency)


RESPONSE_HZ = (100, 200, 300, 500, 700, 1e3, 1.5e3, 2e3, 2.5e3, 3e3, 3.5e3, 4e3, 5e3, 6e3, 7e3, 8e3, 9e3, 10e3,
               11e3, 12e3, 13e3, 13.5e3, 14e3, 14.5e3, 15e3, 16e3, 17e3, 18e3, 19e3)
RESPONSE_MV = 100
STOP_HZ = (12e3, 14e3, 16e3, 19e3)
THD_MV = (50, 100, 150, 200, 250, 300, 350, 400)
# transistor filter_1k runs at tt that the model's THD is compared with
COMPARE_MV = (150, 250, 350)


def rate_plan(half):
    """Frequencies of the curve, passband reference and stopband tones of either rate, all halved at the half
    rate, with the time stretch of its longer periods."""
    scale = 0.5 if half else 1.0
    return {"response": [frequency * scale for frequency in RESPONSE_HZ], "pass": 1e3 * scale,
            "stop": [frequency * scale for frequency in STOP_HZ], "stretch": 2 if half else 1,
            "benches": ("half_rate_gain", "half_rate_stop") if half else ("filter_1k", "filter_stop")}


def tone_stop(frequency, half=False):
    """Long enough for two whole periods of a low tone after the settling time."""
    stretch = rate_plan(half)["stretch"]
    settle = post.SETTLE_PERIODS / capacitors.CLOCK_HZ
    return max(STOP_S * stretch, (settle + 0.05e-3) * stretch + 2 / frequency)


def single_tone_gain(binary, params, folder, frequency, amplitude, half=False):
    path = run_tones(binary, params, Path(folder) / f"tone_{'half_' if half else ''}{frequency:g}hz.txt",
                     [(frequency, amplitude)], stop=tone_stop(frequency, half), half=half)
    vin_t, vin, out_t, out = read_samples(path)
    input_amplitude = measure.tone_fit(vin_t, vin, [frequency])[0][0]
    return 20 * np.log10(measure.tone_fit(out_t, out, [frequency])[0][0] / input_amplitude)


def stop_attenuation(binary, params, folder, frequency, half=False):
    """As filter_stop (or half_rate_stop): the passband reference and the stopband tone at 100 mV each."""
    plan = rate_plan(half)
    path = run_tones(binary, params, Path(folder) / f"stop_{'half_' if half else ''}{frequency:g}hz.txt",
                     [(plan["pass"], 0.1), (frequency, 0.1)], stop=STOP_S * plan["stretch"], half=half)
    samples = read_samples(path)
    return post.two_tone_attenuation(*samples, frequency, plan["pass"])["atten_db"]


def attempt(rows, failures, key, action):
    try:
        rows[key] = action()
    except (ModelError, measure.MeasurementError) as error:
        failures[key] = str(error)


def response(binary, params, folder, half=False):
    """Gain at each frequency of the curve, the passband gain of filter_1k and the attenuation of filter_stop, or
    of half_rate_gain and half_rate_stop at the half rate."""
    plan = rate_plan(half)
    gains, stops, failures = {}, {}, {}
    for frequency in plan["response"]:
        attempt(gains, failures, frequency,
                lambda: single_tone_gain(binary, params, folder, frequency, RESPONSE_MV / 1e3, half))
    attempt(gains, failures, "pass", lambda: gain_1k(binary, params, folder, frequency=plan["pass"],
                                                      half=half)["gain_db"])
    for frequency in plan["stop"]:
        attempt(stops, failures, frequency, lambda: stop_attenuation(binary, params, folder, frequency, half))
    return gains, stops, failures


def thd(binary, params, folder, amplitudes=THD_MV):
    rows, failures = {}, {}
    for amplitude in amplitudes:
        attempt(rows, failures, amplitude, lambda: gain_1k(binary, params, folder, amplitude / 1e3))
    return rows, failures


def logged_points(run, bench, figure):
    """A figure of every run of a bench in a signoff run folder, by the name of the run's folder."""
    points = {}
    for log in sorted(Path(run, bench).glob("*/post.log")):
        value = post.logged_figure(log, figure)
        if value is not None:
            points[log.parent.name] = value
    return points


def half_rate_points(run):
    """The 500 Hz gain of each corner's half_rate_gain run, and the attenuation of its half_rate_stop runs."""
    return post.gain_points(run, "half_rate_gain"), post.stop_points(run, "half_rate_stop")


def comparison(gains, stops, run, corner="tt", name=None, half=False):
    """Lines of the model against the transistor figures of a signoff run folder, and whether all were there."""
    plan = rate_plan(half)
    lines = [f"Model against the transistors at {corner}, {'20' if half else '40'} kHz clock, from {name or run}",
             "", "| Figure | Model | Transistors | Model minus transistors |", "|---|---|---|---|"]
    complete = True
    gain_bench, stop_bench = plan["benches"]
    transistor_gain = post.gain_points(run, gain_bench).get(corner)
    label = f"{_frequency(plan['pass'])} gain, 250 mV peak (dB)"
    if transistor_gain is None or "pass" not in gains:
        complete = False
        lines.append(f"| {label} | {_cell(gains.get('pass'))} | {_cell(transistor_gain)} | missing |")
    else:
        lines.append(f"| {label} | {gains['pass']:.3f} | {transistor_gain:.3f} | "
                     f"{gains['pass'] - transistor_gain:+.3f} |")
    transistor_stops = dict(post.stop_points(run, stop_bench).get(corner, []))
    for frequency in plan["stop"]:
        modelled, measured = stops.get(frequency), transistor_stops.get(frequency)
        label = f"attenuation at {_frequency(frequency)} (dB)"
        if modelled is None or measured is None:
            complete = False
            lines.append(f"| {label} | {_cell(modelled)} | {_cell(measured)} | missing |")
        else:
            lines.append(f"| {label} | {modelled:.2f} | {measured:.2f} | {modelled - measured:+.2f} |")
    return lines, complete


def _cell(value):
    return "missing" if value is None else f"{value:.3f}"


def _frequency(value):
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


def transistor_thd(run, corner="tt"):
    """THD of the filter_1k runs of a signoff run folder at each amplitude in mV, from the folders that
    signoff sim --at amplitude=... names after the corner and the amplitude in volts."""
    points = {}
    for name, value in logged_points(run, "filter_1k", "thd_dbc").items():
        match = re.fullmatch(rf"{re.escape(corner)}_amplitude_([0-9.]+)", name)
        if match:
            points[round(float(match.group(1)) * 1e3)] = value
    return points


def thd_rows(modelled, measured, amplitudes=COMPARE_MV):
    """Rows of the THD comparison, each with whether the two part by more than 3 dB where either lies above
    -90 dBc, and whether every figure was there."""
    rows, complete = [], True
    for amplitude in amplitudes:
        model_value, transistor_value = modelled.get(amplitude), measured.get(amplitude)
        if model_value is None or transistor_value is None:
            complete = False
            rows.append(f"{amplitude},{_number(model_value)},{_number(transistor_value)},missing,missing")
            continue
        difference = model_value - transistor_value
        parted = abs(difference) > 3 and max(model_value, transistor_value) > -90
        rows.append(f"{amplitude},{model_value:.2f},{transistor_value:.2f},{difference:+.2f},{'yes' if parted else 'no'}")
    return rows, complete


def _number(value):
    return "missing" if value is None else f"{value:.2f}"


def write_response(out, gains, stops, failures, args, half):
    """The curve as CSV and the comparison with the run folder as text, for either rate."""
    plan = rate_plan(half)
    suffix = "_half" if half else ""
    rows = [f"{frequency:g},{gains[frequency]:.4f},{ideal_db(frequency, half):.4f}" if frequency in gains
            else f"{frequency:g},failed,{ideal_db(frequency, half):.4f}" for frequency in plan["response"]]
    table = out / f"model_response{suffix}.csv"
    table.write_text("frequency_hz,model_gain_db,ideal_gain_db\n" + "\n".join(rows) + "\n")
    lines, complete = comparison(gains, stops, args.run, name=args.run_name, half=half)
    benches = plan["benches"]
    lines += ["", f"Model parameters: {args.params}. Curve from single tones of {RESPONSE_MV} mV peak, the "
              f"{_frequency(plan['pass'])} gain as {benches[0]} takes it and the attenuation from two tones of 100 mV "
              f"peak as {benches[1]} takes it. Written by python3 -m sclp.model response."]
    lines += [f"Failed: {key}: {reason}" for key, reason in failures.items()]
    if not complete:
        lines.append(f"Transistor figures missing from {args.run}.")
    (out / f"model_response{suffix}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return table, complete


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["response", "thd", "thd-compare"])
    parser.add_argument("--params", required=True, help="parameter file of the model bench at tt")
    parser.add_argument("--run", default="build/signoff/sc_lowpass/spec", help="signoff run folder")
    parser.add_argument("--run-name", help="how the comparison names the run, instead of its folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--work", default="build/model_sweeps")
    args = parser.parse_args()
    out = Path(args.out)
    failed = False
    try:
        binary = compile_bench(args.work)
        if not Path(args.params).is_file():
            raise ModelError(f"{args.params} is missing: run the model bench at tt first")
    except ModelError as error:
        binary, failed = None, True
        message = str(error)
    if args.sweep == "response":
        for half in (False, True):
            gains, stops, failures = response(binary, args.params, args.work, half) if binary else ({}, {}, {})
            if not binary:
                failures = {"setup": message}
            table, complete = write_response(out, gains, stops, failures, args, half)
            failed = failed or bool(failures) or not complete
        transistor_gains, transistor_stops = half_rate_points(args.run)
        plots.model_half_response_plot(out / "model_response_half.png", table, transistor_gains.get("tt"),
                                       sorted(transistor_stops.get("tt", [])))
    elif args.sweep == "thd":
        rows, failures = thd(binary, args.params, args.work) if binary else ({}, {"setup": message})
        lines = ["amplitude_mv,gain_db,thd_dbc"]
        for amplitude in THD_MV:
            if amplitude in rows:
                lines.append(f"{amplitude},{rows[amplitude]['gain_db']:.4f},{rows[amplitude]['thd_dbc']:.2f}")
            else:
                lines.append(f"{amplitude},failed,failed")
        (out / "model_thd.csv").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        for key, reason in failures.items():
            print(f"failed: {key}: {reason}")
        failed = failed or bool(failures)
    else:
        rows, failures = thd(binary, args.params, args.work, COMPARE_MV) if binary else ({}, {"setup": message})
        modelled = {amplitude: row["thd_dbc"] for amplitude, row in rows.items()}
        lines, complete = thd_rows(modelled, transistor_thd(args.run))
        lines.insert(0, "amplitude_mv,model_thd_dbc,transistor_thd_dbc,model_minus_transistors_db,parted")
        table = out / "model_thd_compare.csv"
        table.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        for key, reason in failures.items():
            print(f"failed: {key}: {reason}")
        if not complete:
            print(f"failed: THD figures missing from the model runs or from {args.run}")
        else:
            plots.thd_compare_plot(out / "model_thd_compare.png", table)
        failed = failed or bool(failures) or not complete
    if failed:
        sys.exit("model: some runs failed or figures are missing, see above")


if __name__ == "__main__":
    main()
