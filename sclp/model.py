"""Runs of the real-number model in Icarus: tones in, the same edge samples and sine fits as the transistor benches."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import capacitors, measure, post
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


def run_tones(binary, params, out, tones, trim=8, stop=STOP_S, offset=0.0, enable=True):
    """Runs the tone bench with one or two (frequency, amplitude) tones on agnd plus offset; returns the samples'
    path."""
    arguments = [f"+params={params}", f"+out={out}", f"+trim={trim}", f"+stop={stop:.9g}", f"+offset={offset:.9g}"]
    if not enable:
        arguments.append("+disable")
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


def gain_1k(binary, params, folder, amplitude=0.25, frequency=1e3, trim=8):
    """The model's figures at one tone, reduced as filter_1k is."""
    path = run_tones(binary, params, Path(folder) / f"tone_{frequency:g}hz_{amplitude * 1e3:g}mv.txt",
                     [(frequency, amplitude)], trim)
    return post.sine_gain(*read_samples(path), frequency)


RESPONSE_HZ = (100, 200, 300, 500, 700, 1e3, 1.5e3, 2e3, 2.5e3, 3e3, 3.5e3, 4e3, 5e3, 6e3, 7e3, 8e3, 9e3, 10e3,
               11e3, 12e3, 13e3, 13.5e3, 14e3, 14.5e3, 15e3, 16e3, 17e3, 18e3, 19e3)
RESPONSE_MV = 100
STOP_HZ = (12e3, 14e3, 16e3, 19e3)
THD_MV = (50, 100, 150, 200, 250, 300, 350, 400)


def tone_stop(frequency):
    """Long enough for two whole periods of a low tone after the settling time."""
    return max(STOP_S, post.SETTLE_PERIODS / capacitors.CLOCK_HZ + 2 / frequency + 0.05e-3)


def single_tone_gain(binary, params, folder, frequency, amplitude):
    path = run_tones(binary, params, Path(folder) / f"tone_{frequency:g}hz.txt", [(frequency, amplitude)],
                     stop=tone_stop(frequency))
    vin_t, vin, out_t, out = read_samples(path)
    input_amplitude = measure.tone_fit(vin_t, vin, [frequency])[0][0]
    return 20 * np.log10(measure.tone_fit(out_t, out, [frequency])[0][0] / input_amplitude)


def stop_attenuation(binary, params, folder, frequency):
    """As filter_stop: 1 kHz and the stopband tone at 100 mV each."""
    path = run_tones(binary, params, Path(folder) / f"stop_{frequency:g}hz.txt", [(1e3, 0.1), (frequency, 0.1)])
    return post.two_tone_attenuation(*read_samples(path), frequency)["atten_db"]


def attempt(rows, failures, key, action):
    try:
        rows[key] = action()
    except (ModelError, measure.MeasurementError) as error:
        failures[key] = str(error)


def response(binary, params, folder):
    """Gain at each frequency of the curve, the 1 kHz figures of filter_1k and the attenuation of filter_stop."""
    gains, stops, failures = {}, {}, {}
    for frequency in RESPONSE_HZ:
        attempt(gains, failures, frequency,
                lambda: single_tone_gain(binary, params, folder, frequency, RESPONSE_MV / 1e3))
    attempt(gains, failures, "1k", lambda: gain_1k(binary, params, folder)["gain_db"])
    for frequency in STOP_HZ:
        attempt(stops, failures, frequency, lambda: stop_attenuation(binary, params, folder, frequency))
    return gains, stops, failures


def thd(binary, params, folder):
    rows, failures = {}, {}
    for amplitude in THD_MV:
        attempt(rows, failures, amplitude, lambda: gain_1k(binary, params, folder, amplitude / 1e3))
    return rows, failures


def comparison(gains, stops, run, corner="tt", name=None):
    """Lines of the model against the transistor figures of a signoff run folder, and whether all were there."""
    lines = [f"Model against the transistors at {corner}, from {name or run}", "",
             "| Figure | Model | Transistors | Model minus transistors |", "|---|---|---|---|"]
    complete = True
    transistor_gain = post.gain_points(run).get(corner)
    if transistor_gain is None or "1k" not in gains:
        complete = False
        lines.append(f"| 1 kHz gain, 250 mV peak (dB) | {_cell(gains.get('1k'))} | {_cell(transistor_gain)} | missing |")
    else:
        lines.append(f"| 1 kHz gain, 250 mV peak (dB) | {gains['1k']:.3f} | {transistor_gain:.3f} | "
                     f"{gains['1k'] - transistor_gain:+.3f} |")
    transistor_stops = dict(post.stop_points(run).get(corner, []))
    for frequency in STOP_HZ:
        modelled, measured = stops.get(frequency), transistor_stops.get(frequency)
        label = f"attenuation at {frequency / 1e3:g} kHz (dB)"
        if modelled is None or measured is None:
            complete = False
            lines.append(f"| {label} | {_cell(modelled)} | {_cell(measured)} | missing |")
        else:
            lines.append(f"| {label} | {modelled:.2f} | {measured:.2f} | {modelled - measured:+.2f} |")
    return lines, complete


def _cell(value):
    return "missing" if value is None else f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["response", "thd"])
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
        gains, stops, failures = response(binary, args.params, args.work) if binary else ({}, {}, {})
        if not binary:
            failures = {"setup": message}
        rows = [f"{frequency:g},{gains[frequency]:.4f},{float(capacitors.gain_db(frequency)):.4f}"
                if frequency in gains else f"{frequency:g},failed,{float(capacitors.gain_db(frequency)):.4f}"
                for frequency in RESPONSE_HZ]
        (out / "model_response.csv").write_text("frequency_hz,model_gain_db,ideal_gain_db\n" + "\n".join(rows) + "\n")
        lines, complete = comparison(gains, stops, args.run, name=args.run_name)
        lines += ["", f"Model parameters: {args.params}. Curve from single tones of {RESPONSE_MV} mV peak, the 1 kHz "
                  "gain as filter_1k takes it and the attenuation from two tones of 100 mV peak as filter_stop "
                  "takes it. Written by python3 -m sclp.model response."]
        lines += [f"Failed: {key}: {reason}" for key, reason in failures.items()]
        if not complete:
            lines.append(f"Transistor figures missing from {args.run}.")
        (out / "model_response.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        failed = failed or bool(failures) or not complete
    else:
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
    if failed:
        sys.exit("model: some runs failed or figures are missing, see above")


if __name__ == "__main__":
    main()
