import subprocess
from pathlib import Path

import numpy as np
import pytest

from sclp import capacitors, measure, model, model_params, plots, post

PHASE_S = 12.5e-6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_bench(tmp_path_factory.mktemp("icarus"))


def ideal(**changes):
    """Capacitors of the counts table and OTAs fast and strong enough to settle fully in one substep."""
    values = model_params.nominal()
    for ota in model_params.OTAS:
        values.update({f"ota{ota}_gain_db_{mv}mv": 200.0 for mv in model_params.GAIN_MV})
        for rate in model_params.RATES.values():
            values.update({f"ota{ota}_ugf_{rate}phase{phase}_hz": 1e10 for phase in model_params.PHASES})
            values[f"ota{ota}_slew_{rate}rise_v_per_us"] = 1e6
            values[f"ota{ota}_slew_{rate}fall_v_per_us"] = 1e6
    values.update(changes)
    return values


def params(tmp_path, values, name="model.params"):
    model_params.write(tmp_path / name, values, "test")
    return tmp_path / name


def tone_gain(binary, path, folder, frequency, amplitude=0.1):
    samples = model.run_tones(binary, path, folder / f"tone_{frequency:g}.txt", [(frequency, amplitude)])
    vin_t, vin, out_t, out = model.read_samples(samples)
    return 20 * np.log10(measure.tone_fit(out_t, out, [frequency])[0][0] / measure.tone_fit(vin_t, vin, [frequency])[0][0])


def finite_gain_response(frequency, gain, counts=capacitors.COUNTS):
    """Charge equations with vg = -u / A at the end of every phase."""
    c = capacitors.capacitances(counts)
    z = np.exp(2j * np.pi * frequency / capacitors.CLOCK_HZ)
    sum1 = c["C4"] + c["C6"] + c["C3"]
    sum2 = c["C2"] + c["C5"] + c["C1"] + c["C7"]
    # phase 2: -(S1/A + C4) z U1 + C4 (1 + 1/A) U1 + C6 V + C3 U2 = 0
    # phase 1: -(S2/A + C2 + C5) U2 - C1 U1 + (C2 + (C2 + C7)/A) U2 / z - C7 V (1 - 1/z) = 0
    system = np.array([[-(sum1 / gain + c["C4"]) * z + c["C4"] * (1 + 1 / gain), c["C3"]],
                       [-c["C1"], -(sum2 / gain + c["C2"] + c["C5"]) + (c["C2"] + (c["C2"] + c["C7"]) / gain) / z]])
    drive = np.array([-c["C6"], c["C7"] * (1 - 1 / z)])
    return np.linalg.solve(system, drive)[1]


def test_ideal_parameters_give_the_counts_response(binary, tmp_path):
    path = params(tmp_path, ideal())
    result = model.gain_1k(binary, path, tmp_path)
    assert result["gain_err_db"] == pytest.approx(0, abs=3e-3)
    for frequency in (4e3, 12e3, 19e3):
        assert tone_gain(binary, path, tmp_path, frequency) == pytest.approx(float(capacitors.gain_db(frequency)),
                                                                                abs=5e-3)


def test_ratio_error_moves_the_gain_as_the_counts_would(binary, tmp_path):
    path = params(tmp_path, ideal(c6_error=0.05, c5_error=-0.1))
    counts = dict(capacitors.COUNTS, C6=31 * 1.05, C5=53 * 0.9)
    expected = 20 * np.log10(abs(capacitors.response(1e3, counts)))
    assert abs(expected - float(capacitors.gain_db(1e3))) > 0.1
    assert model.gain_1k(binary, path, tmp_path)["gain_db"] == pytest.approx(expected, abs=3e-3)


def test_finite_gain_gives_its_computed_shift(binary, tmp_path):
    gains = {f"ota{ota}_gain_db_{mv}mv": 40.0 for ota in model_params.OTAS for mv in model_params.GAIN_MV}
    path = params(tmp_path, ideal(**gains))
    expected = 20 * np.log10(abs(finite_gain_response(1e3, 100.0)))
    assert expected - float(capacitors.gain_db(1e3)) < -0.05
    assert model.gain_1k(binary, path, tmp_path)["gain_db"] == pytest.approx(expected, abs=3e-3)


def test_gain_that_falls_with_the_output_distorts(binary, tmp_path):
    # 200 dB near agnd and 30 dB beyond 0.2 V from it
    low = {f"ota{ota}_gain_db_{mv}mv": 30.0 for ota in model_params.OTAS for mv in model_params.GAIN_MV
           if abs(mv - 450) >= 200}
    flat = model.gain_1k(binary, params(tmp_path, ideal(), "flat.params"), tmp_path)
    falling = model.gain_1k(binary, params(tmp_path, ideal(**low), "falling.params"), tmp_path)
    assert falling["thd_dbc"] > flat["thd_dbc"] + 20


def first_phase_output(binary, tmp_path, values, offset=0.1, trim=8):
    """vout at the end of the first phase 1 after enable, with vin held at agnd plus offset."""
    samples = model.run_tones(binary, params(tmp_path, values, f"step_{trim}.params"), tmp_path / f"step_{trim}.txt",
                              [(1e3, 0.0)], trim=trim, stop=30e-6, offset=offset)
    rise = [line.split() for line in samples.read_text().splitlines() if line.startswith("rise")]
    return float(rise[0][2]) - model_params.AGND_V


def step_target(values, offset=0.1):
    c = model_params.capacitances(values)
    return -c[7] * offset / (c[2] + c[5])


def test_settling_follows_the_crossover_of_each_phase(binary, tmp_path):
    values = ideal()
    feedback = model_params.feedback_factors(values)
    # a time constant of 5 us for OTA 2 in phase 1 leaves exp(-2.5) of the step on vg2, which the holding loop
    # of phase 2 then takes out with its feedback factor of 1
    values["ota2_ugf_phase1_hz"] = 1 / (2 * np.pi * 5e-6 * feedback[2, 1])

    def expected(scale):
        return step_target(values) * (1 - (1 - feedback[2, 1]) * np.exp(-PHASE_S / 5e-6 * scale))

    assert first_phase_output(binary, tmp_path, values) == pytest.approx(expected(1), rel=2e-4)
    # the trim scales the unity-gain frequency by (27 + code) / 35
    assert first_phase_output(binary, tmp_path, values, trim=0) == pytest.approx(expected(27 / 35), rel=2e-4)
    assert abs(expected(27 / 35) / expected(1) - 1) > 5e-3


def test_slew_limits_the_step(binary, tmp_path):
    # the output slews through phase 1 and on through the holding phase 2 before the first read
    values = ideal(ota2_slew_fall_v_per_us=0.0002, ota2_slew_rise_v_per_us=1.0)
    assert step_target(values, 0.2) < -0.01
    assert first_phase_output(binary, tmp_path, values, 0.2) == pytest.approx(-0.0002e6 * 2 * PHASE_S, rel=1e-3)
    rising = ideal(ota2_slew_rise_v_per_us=0.0002, ota2_slew_fall_v_per_us=1.0)
    assert first_phase_output(binary, tmp_path, rising, -0.2) == pytest.approx(0.0002e6 * 2 * PHASE_S, rel=1e-3)


def test_disabled_model_holds_agnd(binary, tmp_path):
    path = params(tmp_path, ideal(agnd_v=0.5))
    samples = model.run_tones(binary, path, tmp_path / "agnd.txt", [(1e3, 0.2)], stop=0.2e-3, enable=False)
    outputs = [float(line.split()[2]) for line in samples.read_text().splitlines() if line.startswith("rise")]
    assert len(outputs) == 8 and outputs == pytest.approx([0.5] * 8, abs=1e-12)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("c3_units = 35\n", ""), "has no c3_units"),
    (lambda text: text + "c8_units = 4\n", "unknown name c8_units"),
    (lambda text: text.replace("unit_pf = 0.1", "unit_pf = 0.1pF"), "not a finite number"),
    (lambda text: text.replace("unit_pf = 0.1", "unit_pf = nan"), "not a finite number"),
    (lambda text: text.replace("unit_pf = 0.1", "unit_pf 0.1"), "not 'name = value'"),
    (lambda text: text + "unit_pf = 0.2\n", "twice"),
    (lambda text: text.replace("ota2_ugf_half_phase1_hz = 1e+10\n", ""), "has no ota2_ugf_half_phase1_hz"),
    (lambda text: text.replace("ota1_slew_rise_v_per_us = 1000000", "ota1_slew_rise_v_per_us = 0"), "positive"),
])
def test_garbled_parameter_file_stops_the_model(binary, tmp_path, edit, message):
    path = params(tmp_path, ideal())
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.gain_1k(binary, path, tmp_path)


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.gain_1k(binary, tmp_path / "absent.params", tmp_path)


def test_sample_file_reduces_like_the_filter_bench(tmp_path):
    period = 1 / capacitors.CLOCK_HZ
    falling = np.arange(0.5, 76) * period
    rising = np.arange(1, 77) * period
    lines = [f"fall {time * 1e9:.3f} {0.45 + 0.2 * np.sin(2 * np.pi * 1e3 * time):.9f}" for time in falling]
    lines += [f"rise {time * 1e9:.3f} {0.45 - 0.1 * np.sin(2 * np.pi * 1e3 * (time - period / 2)):.9f}"
              for time in rising]
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(sorted(lines, key=lambda line: float(line.split()[1]))) + "\n")
    result = post.sine_gain(*model.read_samples(path))
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    vin_t, _, out_t, _ = model.read_samples(path)
    assert np.all(out_t - vin_t == pytest.approx(period / 2))
    path.write_text("fall 1.0 0.45\nrise two 0.45\n")
    with pytest.raises(measure.MeasurementError, match="line 2"):
        model.read_samples(path)
    with pytest.raises(measure.MeasurementError, match="missing"):
        model.read_samples(tmp_path / "absent.txt")


def test_half_rate_gives_the_counts_response_at_20_khz(binary, tmp_path):
    path = params(tmp_path, ideal())
    result = model.gain_1k(binary, path, tmp_path, frequency=500.0, half=True)
    assert result["gain_err_db"] == pytest.approx(0, abs=3e-3)
    for frequency in (2e3, 6e3, 9.5e3):
        expected = model.ideal_db(frequency, half=True)
        assert abs(expected - model.ideal_db(frequency)) > 0.5
        assert model.single_tone_gain(binary, path, tmp_path, frequency, 0.1, half=True) == pytest.approx(expected,
                                                                                                           abs=5e-3)
    assert model.stop_attenuation(binary, path, tmp_path, 7e3, half=True) == pytest.approx(
        model.ideal_db(500.0, True) - model.ideal_db(7e3, True), abs=0.05)


def test_half_rate_settles_with_its_own_crossover(binary, tmp_path):
    # OTA 2 at 5 us at full rate and 10 us at the half rate, whose phase lasts 25 us
    values = ideal()
    feedback = model_params.feedback_factors(values)[2, 1]
    values["ota2_ugf_phase1_hz"] = 1 / (2 * np.pi * 5e-6 * feedback)
    values["ota2_ugf_half_phase1_hz"] = 1 / (2 * np.pi * 10e-6 * feedback)
    path = params(tmp_path, values, "half_settle.params")
    samples = model.run_tones(binary, path, tmp_path / "half_step.txt", [(1e3, 0.0)], stop=60e-6, offset=0.1,
                              half=True)
    rise = [line.split() for line in samples.read_text().splitlines() if line.startswith("rise")]
    expected = step_target(values) * (1 - (1 - feedback) * np.exp(-2 * PHASE_S / 10e-6))
    assert float(rise[0][2]) - model_params.AGND_V == pytest.approx(expected, rel=2e-4)
    assert abs(expected / (step_target(values) * (1 - (1 - feedback) * np.exp(-2 * PHASE_S / 5e-6))) - 1) > 5e-3


def test_half_rate_slews_at_its_own_rate(binary, tmp_path):
    values = ideal(ota2_slew_half_fall_v_per_us=0.0001, ota2_slew_fall_v_per_us=0.0002)
    path = params(tmp_path, values, "half_slew.params")
    samples = model.run_tones(binary, path, tmp_path / "half_slew.txt", [(1e3, 0.0)], stop=60e-6, offset=0.2,
                              half=True)
    rise = [line.split() for line in samples.read_text().splitlines() if line.startswith("rise")]
    assert float(rise[0][2]) - model_params.AGND_V == pytest.approx(-0.0001e6 * 4 * PHASE_S, rel=1e-3)


PROBE = """`timescale 1ns / 1ps
module probe;
  logic clk = 1'b0, en = 1'b0, half = 1'b0;
  logic [3:0] trim = 4'd8;
  real vin = 0.45, vout;
  sc_lowpass_model dut (.*);
  initial begin
    #1;
    $display("error_m300 = %.9e", dut.input_error(2, -0.3));
    $display("error_m400 = %.9e", dut.input_error(2, -0.4));
    $display("error_p200 = %.9e", dut.input_error(2, 0.2));
    $finish;
  end
endmodule
"""


def test_input_error_is_the_integral_of_the_inverse_gain(tmp_path):
    # OTA 2's gain falls by 60 dB a volt below agnd and rises above it, so 1/A = 1e-4 exp(-b (v - agnd))
    slope = 60 * np.log(10) / 20
    gains = {f"ota2_gain_db_{mv}mv": 80 + 60 * (mv / 1e3 - 0.45) for mv in model_params.GAIN_MV}
    path = params(tmp_path, ideal(**gains))
    (tmp_path / "probe.sv").write_text(PROBE)
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.SOURCES[0]), str(tmp_path / "probe.sv")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(binary), f"+params={path}"], capture_output=True, text=True).stdout
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in log.splitlines() if " = " in line}

    def integral(u):
        return 1e-4 * (1 - np.exp(-slope * u)) / slope

    assert found["error_m300"] == pytest.approx(integral(-0.3), rel=1e-6)
    assert found["error_p200"] == pytest.approx(integral(0.2), rel=1e-6)
    # below the table's last point at 0.1 V, 1/A is held
    assert found["error_m400"] == pytest.approx(integral(-0.35) - 0.05 * 1e-4 * np.exp(slope * 0.35), rel=1e-6)
    # u / A(u) would be 2.4 times larger at -0.3 V
    assert abs(-0.3 * 1e-4 * np.exp(slope * 0.3) / integral(-0.3)) > 2


HALF_RUN = Path(__file__).parent / "cases/half_rate_run"


def test_half_rate_comparison_reads_the_run_folder():
    gains, stops = model.half_rate_points(HALF_RUN)
    assert gains["tt"] == pytest.approx(0.021 + model.ideal_db(500.0, True))
    assert gains["ss_cold"] == pytest.approx(-0.15 + model.ideal_db(500.0, True))
    assert sorted(stops["tt"]) == [(6000.0, 30.4), (7000.0, 52.1), (8000.0, 34.2), (9500.0, 30.25)]

    modelled = {6000.0: 31.4, 7000.0: 50.1, 8000.0: 34.7, 9500.0: 30.0}
    lines, complete = model.comparison({"pass": -0.30}, modelled, HALF_RUN, half=True)
    assert complete
    assert f"| 500 Hz gain, 250 mV peak (dB) | -0.300 | {gains['tt']:.3f} | {-0.30 - gains['tt']:+.3f} |" in lines
    assert "| attenuation at 7 kHz (dB) | 50.10 | 52.10 | -2.00 |" in lines
    assert "| attenuation at 9.5 kHz (dB) | 30.00 | 30.25 | -0.25 |" in lines

    lines, complete = model.comparison({"pass": -0.30}, modelled, HALF_RUN, corner="ss_cold", half=True)
    assert not complete and "| attenuation at 7 kHz (dB) | 50.100 | missing | missing |" in lines
    _, complete = model.comparison({"pass": -0.30}, modelled, HALF_RUN / "absent", half=True)
    assert not complete


def test_half_rate_plot_is_drawn_from_the_curve_and_the_run(tmp_path):
    plan = model.rate_plan(True)
    assert plan["response"][0] == 50 and plan["response"][-1] == 9500 and plan["stop"] == [6e3, 7e3, 8e3, 9.5e3]
    table = tmp_path / "model_response_half.csv"
    rows = [f"{frequency:g},{model.ideal_db(frequency, True) - 0.01:.4f},{model.ideal_db(frequency, True):.4f}"
            for frequency in plan["response"]]
    table.write_text("frequency_hz,model_gain_db,ideal_gain_db\n" + "\n".join(rows) + "\n")
    gains, stops = model.half_rate_points(HALF_RUN)
    plots.model_half_response_plot(tmp_path / "half.png", table, gains["tt"], sorted(stops["tt"]))
    assert (tmp_path / "half.png").stat().st_size > 10000
    table.write_text("frequency_hz,gain\n50,1\n")
    with pytest.raises(SystemExit, match="columns"):
        plots.model_half_response_plot(tmp_path / "broken.png", table)


def test_thd_comparison_reads_the_amplitude_runs_and_flags_where_they_part():
    measured = model.transistor_thd(Path(__file__).parent / "cases/thd_run")
    assert measured == {150: -101.0, 250: -98.8, 350: -86.5}
    assert model.transistor_thd(Path(__file__).parent / "cases/thd_run", "ss_cold") == {350: -70.0}

    rows, complete = model.thd_rows({150: -107.0, 250: -106.0, 350: -82.0}, measured)
    assert complete
    # 6 dB apart below -90 dBc is not flagged, 4.5 dB apart above it is, in either order
    assert rows == ["150,-107.00,-101.00,-6.00,no", "250,-106.00,-98.80,-7.20,no", "350,-82.00,-86.50,+4.50,yes"]
    rows, _ = model.thd_rows({150: -101.0, 250: -98.8, 350: -91.0}, measured)
    assert rows[2] == "350,-91.00,-86.50,-4.50,yes"
    rows, _ = model.thd_rows({150: -101.0, 250: -98.8, 350: -88.0}, measured)
    assert rows[2] == "350,-88.00,-86.50,-1.50,no"

    rows, complete = model.thd_rows({150: -107.0, 350: -82.0}, measured)
    assert not complete and rows[1] == "250,missing,-98.80,missing,missing"
    _, complete = model.thd_rows({150: -107.0, 250: -106.0, 350: -82.0}, {})
    assert not complete


def test_thd_comparison_plot(tmp_path):
    table = tmp_path / "model_thd_compare.csv"
    table.write_text("amplitude_mv,model_thd_dbc,transistor_thd_dbc,model_minus_transistors_db,parted\n"
                     "150,-107.00,-101.00,-6.00,no\n350,-88.00,-86.50,-1.50,no\n")
    plots.thd_compare_plot(tmp_path / "thd.png", table)
    assert (tmp_path / "thd.png").stat().st_size > 5000
    table.write_text("amplitude_mv,model_thd_dbc,transistor_thd_dbc\n150,missing,-101.00\n")
    with pytest.raises(SystemExit, match="no finished run"):
        plots.thd_compare_plot(tmp_path / "empty.png", table)
