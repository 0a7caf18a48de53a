"""Runs of the real-number model in Icarus: tones in, the same edge samples and sine fits as the transistor benches."""

import subprocess
from pathlib import Path

import numpy as np

from . import measure, post
from .macro import ROOT

SOURCES = (ROOT / "model/sc_lowpass_model.sv", ROOT / "model/sc_lowpass_model_tb.sv")
STOP_S = 1.76e-3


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


def read_samples(path, settle=post.SETTLE_S):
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
    fall_t, rise_t = post.paired_edges(falling[:, 0], rising[:, 0], settle, source=str(path))
    vin = falling[np.searchsorted(falling[:, 0], fall_t), 1]
    out = rising[np.searchsorted(rising[:, 0], rise_t), 1]
    return fall_t, vin, rise_t, out


def gain_1k(binary, params, folder, amplitude=0.25, frequency=1e3, trim=8):
    """The model's figures at one tone, reduced as filter_1k is."""
    path = run_tones(binary, params, Path(folder) / f"tone_{frequency:g}hz_{amplitude * 1e3:g}mv.txt",
                     [(frequency, amplitude)], trim)
    return post.sine_gain(*read_samples(path), frequency)
