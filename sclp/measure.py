"""Measurements on simulated or measured waveforms: clock-edge samples, sine fits, distortion, average current."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """Reads an ngspice wrdata file of the named vectors; every vector comes with its own time column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read as numbers: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                               f"expected {2 * len(names)} columns for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, interpolated between points."""
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants lie outside the waveform")
    return np.interp(instants, time, value)


def tone_fit(instants, values, frequencies):
    """Least-squares amplitudes and phases (cosine reference) of the given tones plus an offset."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = list(frequencies)
    if len(values) < 2 * len(frequencies) + 2:
        raise MeasurementError(f"{len(values)} samples cannot resolve {len(frequencies)} tones")
    columns = [np.ones_like(instants)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * instants), np.sin(2 * np.pi * frequency * instants)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    cosine, sine = solution[1::2], solution[2::2]
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine), solution[0]


def distortion_dbc(instants, values, fundamental, sample_rate):
    """THD in dBc from the harmonics of the fundamental below half the sample rate."""
    orders = [order for order in range(1, 100) if order * fundamental < sample_rate / 2 * 0.999]
    if len(orders) < 2:
        raise MeasurementError("no harmonic lies below half the sample rate")
    amplitudes, _, _ = tone_fit(instants, values, [order * fundamental for order in orders])
    if amplitudes[0] <= 0:
        raise MeasurementError("the fundamental is absent")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def whole_periods(edges, start, stop):
    """The first and last of the edges within [start, stop], spanning whole clock periods."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two clock edges between {start:g} s and {stop:g} s")
    return inside[0], inside[-1]


def average(time, value, start, stop):
    """Time average of a waveform between two instants, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the averaging window lies outside the waveform")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))
