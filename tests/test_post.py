import numpy as np
import pytest

from sclp import capacitors, measure, post

PERIOD = 25e-6


def converter_waves(path, tones, gain, stop=1.76e-3, step=50e-9):
    """clk high in the first half of each period; conv holds gain times the last falling-edge sample of vin
    (around agnd) through phase 2 and 3 us into phase 1, and sits at agnd otherwise."""
    time = np.arange(0, stop, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)

    def vin_at(instants):
        return 0.45 + sum(amplitude * np.sin(2 * np.pi * frequency * instants) for frequency, amplitude in tones)

    last_fall = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    since = time - last_fall
    holding = (last_fall > 0) & (since < PERIOD / 2 + 3e-6)
    held = 0.45 + sum(gain(frequency) * amplitude * np.sin(2 * np.pi * frequency * last_fall)
                      for frequency, amplitude in tones)
    conv = np.where(holding, held, 0.45)
    np.savetxt(path, np.column_stack([time, clk, time, vin_at(time), time, conv]))
    return path


def test_gain_error_of_a_known_gain(tmp_path):
    ideal = 10 ** (float(capacitors.gain_db(1e3)) / 20)
    path = converter_waves(tmp_path / "a.dat", [(1e3, 0.25)], lambda frequency: ideal * 1.1)
    result = post.gain_error(path)
    assert result["gain_err_db"] == pytest.approx(20 * np.log10(1.1), abs=2e-3)
    assert result["thd_dbc"] < -80


def test_attenuation_sign_and_size(tmp_path):
    path = converter_waves(tmp_path / "b.dat", [(1e3, 0.1), (19e3, 0.1)],
                           lambda frequency: 0.9 if frequency < 2e3 else 0.9 / 40)
    assert post.attenuation(path, 19e3)["atten_db"] == pytest.approx(20 * np.log10(40), abs=0.05)
    swapped = converter_waves(tmp_path / "c.dat", [(1e3, 0.1), (19e3, 0.1)],
                              lambda frequency: 0.9 / 40 if frequency < 2e3 else 0.9)
    assert post.attenuation(swapped, 19e3)["atten_db"] == pytest.approx(-20 * np.log10(40), abs=0.05)


def test_output_is_read_after_the_rising_edge_not_the_reset(tmp_path):
    path = converter_waves(tmp_path / "d.dat", [(1e3, 0.25)], lambda frequency: 0.5)
    falling, vin, rising, out = post.converter_samples(path)
    assert np.all(rising > falling) and np.all(rising - falling < PERIOD)
    assert np.max(np.abs(out - 0.45)) > 0.1


def test_a_clock_that_never_toggles_fails(tmp_path):
    path = tmp_path / "e.dat"
    time = np.linspace(0, 1e-3, 1000)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, time, time, time]))
    with pytest.raises(measure.MeasurementError, match="toggle"):
        post.gain_error(path)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post", "filter_1k"])
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "missing" in str(stop.value)
