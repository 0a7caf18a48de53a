from pathlib import Path

import numpy as np
import pytest

from sclp import capacitors, measure, post

PERIOD = 25e-6
HALF_RATE_PERIOD = 50e-6
# the benches run 35 periods of settling, 40 of fit and a fifth of a period for the last read
RUN_PERIODS = 75.2


AGND = 0.45
# the converter's reset comes 3 us into phase 1, and vout and conv settle with this time constant early in phase 2
RESET_S = 3e-6
TRACK_TAU_S = 1e-6


def bench_waves(path, tones, gain, period=PERIOD, periods=RUN_PERIODS, step=50e-9, start=(0.0, 1.0), injection=0.0,
                columns=post.COLUMNS):
    """clk is high in the first half of each period (phase 1). From each falling clk edge vout settles on the
    output of the vin sample taken at that edge, and in phase 1 it falls halfway back to agnd. conv leaves agnd
    when p2 closes and tracks vout. From the rising edge it holds what it had plus injection times the square of
    its swing, until the reset puts it back on agnd. start is the size in volts of a start transient on vout and
    the number of clock periods in which it decays by e."""
    time = np.arange(0, periods * period, step)
    clk = np.where((time % period) < period / 2, 1.2, 0.0)

    def vin_at(instants):
        return AGND + sum(amplitude * np.sin(2 * np.pi * frequency * instants) for frequency, amplitude in tones)

    def output(instants):
        size, decay_periods = start
        transient = size * np.exp(-instants / (decay_periods * period))
        return (sum(gain(frequency) * amplitude * np.sin(2 * np.pi * frequency * instants)
                    for frequency, amplitude in tones) + transient) * (instants > 0)

    last_fall = np.floor((time - period / 2) / period) * period + period / 2
    since = time - last_fall
    track = output(last_fall) * (1 - np.exp(-np.minimum(since, period / 2) / TRACK_TAU_S))
    phase2 = (last_fall > 0) & (since < period / 2)
    holding = (last_fall > 0) & (since >= period / 2) & (since < period / 2 + RESET_S)
    waves = {"clk": clk, "vin": vin_at(time), "vout": AGND + np.where(phase2, track, track / 2),
             "conv": AGND + np.where(phase2, track, 0.0) + np.where(holding, track + injection * track ** 2, 0.0)}
    np.savetxt(path, np.column_stack([column for name in columns for column in (time, waves[name])]))
    return path


def test_gain_error_of_a_known_gain(tmp_path):
    ideal = 10 ** (float(capacitors.gain_db(1e3)) / 20)
    path = bench_waves(tmp_path / "a.dat", [(1e3, 0.25)], lambda frequency: ideal * 1.1)
    result = post.gain_error(path)
    assert result["gain_err_db"] == pytest.approx(20 * np.log10(1.1), abs=2e-3)
    assert result["conv_gain_err_db"] == pytest.approx(20 * np.log10(1.1), abs=2e-3)
    assert result["thd_dbc"] < -80 and result["conv_thd_dbc"] < -80


def test_attenuation_sign_and_size(tmp_path):
    path = bench_waves(tmp_path / "b.dat", [(1e3, 0.1), (19e3, 0.1)],
                       lambda frequency: 0.9 if frequency < 2e3 else 0.9 / 40)
    result = post.attenuation(path, 19e3)
    assert result["atten_db"] == pytest.approx(20 * np.log10(40), abs=0.05)
    assert result["conv_atten_db"] == pytest.approx(20 * np.log10(40), abs=0.05)
    swapped = bench_waves(tmp_path / "c.dat", [(1e3, 0.1), (19e3, 0.1)],
                          lambda frequency: 0.9 / 40 if frequency < 2e3 else 0.9)
    assert post.attenuation(swapped, 19e3)["atten_db"] == pytest.approx(-20 * np.log10(40), abs=0.05)


def test_vout_is_read_before_the_edge_that_ends_phase_2(tmp_path):
    ideal = 10 ** (float(capacitors.gain_db(1e3)) / 20)
    path = bench_waves(tmp_path / "d.dat", [(1e3, 0.25)], lambda frequency: ideal)
    samples = post.bench_samples(path)
    falling, vin, before, vout = samples["vout"]
    _, _, rising, conv = samples["conv"]
    assert np.all(rising > falling) and np.all(rising - falling < PERIOD)
    assert np.allclose(rising - before, post.OUTPUT_LEAD_S)
    assert np.max(np.abs(vout - AGND)) > 0.1 and np.allclose(vout, conv, atol=1e-6)
    assert abs(post.gain_error(path)["gain_err_db"]) < 2e-3

    # read in phase 1, vout has fallen halfway back to agnd
    time, waves = measure.read_columns(path, post.COLUMNS)
    late = measure.sample(time, waves["vout"], rising + post.OUTPUT_LEAD_S)
    late_gain = 20 * np.log10(measure.tone_fit(rising, late, [1e3])[0][0] / measure.tone_fit(falling, vin, [1e3])[0][0])
    assert late_gain - float(capacitors.gain_db(1e3)) == pytest.approx(-6.02, abs=0.01)


def test_converter_injection_stays_out_of_the_vout_figures(tmp_path):
    # 0.002 per volt on a swing of 0.25 V times the ideal gives a second harmonic of about -72.9 dBc
    ideal = 10 ** (float(capacitors.gain_db(1e3)) / 20)
    path = bench_waves(tmp_path / "injected.dat", [(1e3, 0.25)], lambda frequency: ideal, injection=0.002)
    result = post.gain_error(path)
    assert result["thd_dbc"] < -90
    assert result["conv_thd_dbc"] == pytest.approx(20 * np.log10(0.002 * 0.25 * ideal / 2), abs=0.5)


def test_an_early_read_fails_the_gain_limit(tmp_path):
    # read 1 us after the falling clk edge, conv is still settling
    ideal = 10 ** (float(capacitors.gain_db(1e3)) / 20)
    path = bench_waves(tmp_path / "early.dat", [(1e3, 0.25)], lambda frequency: ideal)
    falling, vin, rising, _ = post.converter_samples(path)
    time, waves = measure.read_columns(path, post.COLUMNS)
    early = measure.sample(time, waves["conv"], falling + post.HOLD_READ_S)
    input_amplitude = measure.tone_fit(falling, vin, [1e3])[0][0]
    early_gain = 20 * np.log10(measure.tone_fit(falling, early, [1e3])[0][0] / input_amplitude)
    assert abs(early_gain - float(capacitors.gain_db(1e3))) > 0.3
    assert abs(post.gain_error(path)["conv_gain_err_db"]) < 2e-3


def test_a_missing_vout_column_fails(tmp_path, monkeypatch):
    path = bench_waves(tmp_path / "filter_1k.dat", [(1e3, 0.25)], lambda frequency: 0.9,
                       columns=["clk", "vin", "conv"])
    with pytest.raises(measure.MeasurementError, match="vout"):
        post.gain_error(path)
    phase_file(tmp_path / "phases.dat", PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post", "filter_1k"])
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "expected 8 columns for clk, vin, vout, conv" in str(stop.value)


def test_a_missing_clock_edge_fails():
    falling = np.arange(0.5, 90) * PERIOD
    rising = np.arange(1, 91) * PERIOD
    post.paired_edges(falling, rising)
    with pytest.raises(measure.MeasurementError, match="no falling clk edge"):
        post.paired_edges(np.delete(falling, 60), rising)
    with pytest.raises(measure.MeasurementError, match="no rising clk edge"):
        post.paired_edges(falling, np.delete(rising, 60))


def test_a_clock_that_never_toggles_fails(tmp_path):
    path = tmp_path / "e.dat"
    time = np.linspace(0, 1e-3, 1000)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, time, time, time, time, time]))
    with pytest.raises(measure.MeasurementError, match="toggle"):
        post.gain_error(path)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post", "filter_1k"])
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "missing" in str(stop.value)


def test_points_of_a_run_folder(tmp_path):
    for corner, frequency, value in (("tt", 12000, 30.5), ("tt", 19000, 30.25), ("ff_hot", 12000, 30.6)):
        folder = tmp_path / "filter_stop" / f"{corner}_fin_{frequency}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"conv_atten_db = 99.0\natten_db = {value}\nphase_edge_ns = 250.0\n")
    failed = tmp_path / "filter_stop" / "ss_cold_fin_12000"
    failed.mkdir()
    (failed / "post.log").write_text("filter_stop: only 3 clock periods after 0.00075 s\n")
    (tmp_path / "filter_1k" / "tt").mkdir(parents=True)
    (tmp_path / "filter_1k" / "tt" / "post.log").write_text("conv_gain_err_db = 0.5\ngain_err_db = 0.0100\n"
                                                               "thd_dbc = -90.0\n")
    assert post.stop_points(tmp_path) == {"tt": [(12000.0, 30.5), (19000.0, 30.25)], "ff_hot": [(12000.0, 30.6)]}
    assert post.gain_points(tmp_path)["tt"] == pytest.approx(float(capacitors.gain_db(1e3)) + 0.01)
    assert post.gain_points(tmp_path / "absent") == {}


def phase_file(path, period, periods=RUN_PERIODS, step=5e-9):
    """clk of the bench waves with p1 following it 70 ns late and p2 its complement 357 ns late."""
    time = np.arange(0, periods * period, step)

    def high(delay):
        return np.where(((time - delay) % period) < period / 2, 1.2, 0.0) * (time >= delay) + 1.2 * (time < delay)

    np.savetxt(path, np.column_stack([time, high(0), time, high(70e-9), time, 1.2 - high(357e-9)]))


def test_gain_error_at_the_half_rate(tmp_path):
    ideal = 10 ** (float(capacitors.gain_db(500, clock_hz=20e3)) / 20)
    path = bench_waves(tmp_path / "half.dat", [(500, 0.25)], lambda frequency: ideal * 1.1,
                       period=HALF_RATE_PERIOD)
    result = post.gain_error(path, 500)
    assert result["gain_err_db"] == pytest.approx(20 * np.log10(1.1), abs=2e-3)
    assert result["thd_dbc"] < -80
    # the ideal at the full rate lies 0.15 dB away, well outside the tolerance
    assert abs(float(capacitors.gain_db(500)) - float(capacitors.gain_db(500, clock_hz=20e3))) > 0.1


def test_attenuation_at_the_half_rate(tmp_path):
    tones = [(500, 0.1), (9500, 0.1)]
    path = bench_waves(tmp_path / "stop.dat", tones, lambda frequency: 0.9 if frequency < 1e3 else 0.9 / 40,
                       period=HALF_RATE_PERIOD)
    assert post.attenuation(path, 9500, 500)["atten_db"] == pytest.approx(20 * np.log10(40), abs=0.05)
    swapped = bench_waves(tmp_path / "swapped.dat", tones,
                          lambda frequency: 0.9 / 40 if frequency < 1e3 else 0.9, period=HALF_RATE_PERIOD)
    assert post.attenuation(swapped, 9500, 500)["atten_db"] == pytest.approx(-20 * np.log10(40), abs=0.05)


@pytest.mark.parametrize("period, frequency", [(PERIOD, 1e3), (HALF_RATE_PERIOD, 500)])
def test_the_start_transient_is_settled_in_periods(tmp_path, period, frequency):
    # 50 mV that decays by e every 4 periods: 15 periods (0.75 ms at the half rate) leave 1.2 mV in the fit
    ideal = 10 ** (float(capacitors.gain_db(frequency, clock_hz=1 / period)) / 20)
    path = bench_waves(tmp_path / "start.dat", [(frequency, 0.25)], lambda tone: ideal, period=period,
                       start=(0.05, 4.0))
    result = post.gain_error(path, frequency)
    assert result["thd_dbc"] < -80 and abs(result["gain_err_db"]) < 2e-3
    time, waves = measure.read_columns(path, post.COLUMNS)
    falling = measure.crossings(time, waves["clk"], 0.6, rising=False)
    rising = measure.crossings(time, waves["clk"], 0.6, rising=True)
    early_fall, early_rise = post.paired_edges(falling, rising, 15)
    early = measure.sample(time, waves["vout"], early_rise - post.OUTPUT_LEAD_S)
    assert measure.distortion_dbc(early_rise, early, frequency, 1 / period) > -70


def test_a_run_too_short_for_the_fit_fails(tmp_path):
    path = bench_waves(tmp_path / "short.dat", [(500, 0.25)], lambda frequency: 0.9,
                       period=HALF_RATE_PERIOD, periods=70.2)
    with pytest.raises(measure.MeasurementError, match="only 35 clock periods after the first 35"):
        post.gain_error(path, 500)


def test_main_prints_the_half_rate_figures(tmp_path, monkeypatch, capsys):
    ideal = 10 ** (float(capacitors.gain_db(500, clock_hz=20e3)) / 20)
    bench_waves(tmp_path / "half_rate_gain.dat", [(500, 0.25)], lambda frequency: ideal / 1.1,
                period=HALF_RATE_PERIOD, injection=0.002)
    phase_file(tmp_path / "phases.dat", HALF_RATE_PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post", "half_rate_gain"])
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_err_db", "thd_dbc", "conv_gain_err_db", "conv_thd_dbc", "phase_edge_ns"]
    assert float(printed["gain_err_db"]) == pytest.approx(-20 * np.log10(1.1), abs=2e-3)
    assert float(printed["conv_gain_err_db"]) == pytest.approx(-20 * np.log10(1.1), abs=2e-3)
    assert float(printed["thd_dbc"]) < -90 and float(printed["conv_thd_dbc"]) > -80
    assert float(printed["phase_edge_ns"]) == pytest.approx(357, abs=5)


def test_main_prints_both_attenuations(tmp_path, monkeypatch, capsys):
    bench_waves(tmp_path / "filter_stop.dat", [(1e3, 0.1), (12e3, 0.1)],
                lambda frequency: 0.9 if frequency < 2e3 else 0.9 / 40)
    phase_file(tmp_path / "phases.dat", PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post", "filter_stop", "--fin", "12000"])
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["atten_db", "conv_atten_db", "phase_edge_ns"]
    assert float(printed["atten_db"]) == pytest.approx(20 * np.log10(40), abs=0.05)
    assert float(printed["conv_atten_db"]) == pytest.approx(20 * np.log10(40), abs=0.05)


def test_main_refuses_a_run_at_the_other_rate(tmp_path, monkeypatch):
    bench_waves(tmp_path / "half_rate_stop.dat", [(500, 0.1), (7000, 0.1)], lambda frequency: 0.5)
    phase_file(tmp_path / "phases.dat", PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FIN", "7000")
    monkeypatch.setattr("sys.argv", ["post", "half_rate_stop"])
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "not 20000 Hz" in str(stop.value)


def test_main_needs_the_stopband_tone(tmp_path, monkeypatch):
    bench_waves(tmp_path / "half_rate_stop.dat", [(500, 0.1), (7000, 0.1)], lambda frequency: 0.5,
                period=HALF_RATE_PERIOD)
    phase_file(tmp_path / "phases.dat", HALF_RATE_PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setattr("sys.argv", ["post", "half_rate_stop"])
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "no stopband frequency" in str(stop.value)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_each_deck_writes_the_columns_of_the_post(bench):
    deck = (Path(__file__).parents[1] / "bench" / f"{bench}.sp").read_text().splitlines()
    vectors = [f"v({name})" for name in post.COLUMNS]
    saved = next(line.split()[1:] for line in deck if line.startswith("save "))
    written = next(line.split()[1:] for line in deck if line.startswith(f"wrdata {bench}.dat "))
    assert written[1:] == vectors and set(vectors) <= set(saved)
