import numpy as np
import pytest

from sclp import measure


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    square = (np.sin(2 * np.pi * 2 * time + 0.1) > 0).astype(float)
    rising = measure.crossings(time, square, 0.5, rising=True)
    falling = measure.crossings(time, square, 0.5, rising=False)
    assert len(rising) == 2 and len(falling) == 2
    assert np.all(np.interp(rising + 0.01, time, square) == 1)
    assert np.all(np.interp(falling + 0.01, time, square) == 0)


def test_tone_fit_returns_amplitude_not_peak_to_peak():
    instants = np.arange(80) / 40e3
    values = 0.45 + 0.2 * np.cos(2 * np.pi * 1e3 * instants + 0.3) + 0.05 * np.sin(2 * np.pi * 12e3 * instants)
    amplitude, phase, offset = measure.tone_fit(instants, values, [1e3, 12e3])
    assert amplitude == pytest.approx([0.2, 0.05], rel=1e-9)
    assert phase[0] == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.45)


def test_distortion_of_a_known_harmonic():
    instants = np.arange(40) / 40e3
    values = np.cos(2 * np.pi * 1e3 * instants) + 0.01 * np.cos(2 * np.pi * 3e3 * instants)
    assert measure.distortion_dbc(instants, values, 1e3, 40e3) == pytest.approx(-40.0, abs=1e-6)


def test_distortion_needs_enough_samples():
    instants = np.arange(10) / 40e3
    with pytest.raises(measure.MeasurementError):
        measure.distortion_dbc(instants, np.cos(2 * np.pi * 1e3 * instants), 1e3, 40e3)


def test_average_over_a_window():
    time = np.linspace(0, 2, 2001)
    value = np.where(time < 1, 1.0, 3.0)
    assert measure.average(time, value, 0.5, 1.5) == pytest.approx(2.0, abs=2e-3)
    assert measure.average(time, value, 1.2, 1.8) == pytest.approx(3.0)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, value, 1.5, 2.5)


def test_whole_periods_needs_two_edges():
    edges = np.array([1.0, 2.0, 3.0])
    assert measure.whole_periods(edges, 1.5, 3.5) == (2.0, 3.0)
    with pytest.raises(measure.MeasurementError):
        measure.whole_periods(edges, 2.5, 3.5)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_columns(tmp_path / "none.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(garbled, ["a", "b"])
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_columns(short, ["a", "b"])
