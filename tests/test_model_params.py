import numpy as np
import pytest

from sclp import charge, measure, model_params


def step_wave(start=0.25, stop=0.65, rise=0.2, fall=0.3, tau=0.5e-6):
    """Slews at the given rates over three quarters of each step, then settles exponentially."""
    time = np.linspace(0, model_params.SLEW_STOP_S, 8401)

    def edge(since, begin, end, rate):
        knee = begin + 0.75 * (end - begin)
        slewing = abs(knee - begin) / (rate * 1e6)
        ramp = begin + np.sign(end - begin) * rate * 1e6 * since
        tail = end - (end - knee) * np.exp(-(since - slewing) / tau)
        return np.where(since < slewing, ramp, tail)

    out = np.full_like(time, start)
    up = (time > model_params.SLEW_START_S) & (time <= model_params.SLEW_BACK_S)
    out[up] = edge(time[up] - model_params.SLEW_START_S, start, stop, rise)
    down = time > model_params.SLEW_BACK_S
    out[down] = edge(time[down] - model_params.SLEW_BACK_S, out[up][-1], start, fall)
    return time, out


def test_slew_of_a_ramp():
    time, out = step_wave()
    rates = model_params.slew_rates(time, out)
    assert rates["rise"] == pytest.approx(0.2, rel=1e-3)
    assert rates["fall"] == pytest.approx(0.3, rel=1e-3)


def test_slew_of_a_step_that_never_came_fails():
    time = np.linspace(0, model_params.SLEW_STOP_S, 1000)
    with pytest.raises(measure.MeasurementError, match="moved the output"):
        model_params.slew_rates(time, np.full_like(time, 0.45))
    time, out = step_wave()
    with pytest.raises(measure.MeasurementError, match="moved the output"):
        model_params.slew_rates(time, 0.9 - out)


def test_unity_gain_of_a_one_pole_loop():
    # a one-pole OTA of 500 kHz in a loop of feedback factor 0.5 crosses over at 250 kHz
    values = model_params.nominal()
    feedback = model_params.feedback_factors(values)
    logs = {phase: "\n".join(f"ugf_int{ota}_hz         =  {5e5 * feedback[ota, phase]:.6e}" for ota in (1, 2))
            for phase in (1, 2)}
    result = model_params.unity_gain(logs, feedback)
    assert result == pytest.approx({name: 5e5 for name in result}, rel=1e-6)
    assert feedback[1, 2] == pytest.approx(67 / (67 + 31 + 35))
    assert feedback[2, 1] == pytest.approx((59 + 53) / (59 + 53 + 68 + 10))
    with pytest.raises(measure.MeasurementError, match="ugf_int2_hz missing"):
        model_params.unity_gain({1: logs[1], 2: logs[2].splitlines()[0]}, feedback)


def gain_files(tmp_path, reached, gains):
    """The sweep file and log of the gain deck, swept from the highest output down as the deck does."""
    offsets = 0.45 - np.array(model_params.GAIN_SWEEP_MV) / 1e3
    columns = [offsets, reached[1], offsets, reached[2]]
    np.savetxt(tmp_path / "gain_sweep.dat", np.column_stack(columns))
    log = "\n".join(f"gain{ota}_{index} = {gains[ota][index]:.6f}" for ota in (1, 2)
                    for index in range(len(offsets)))
    return log, tmp_path / "gain_sweep.dat"


def test_gain_against_output_voltage(tmp_path):
    aimed = np.array(model_params.GAIN_SWEEP_MV) / 1e3
    # ota 2 lands 5 mV low, and its gain rises by 10 dB a volt
    reached = {1: aimed, 2: aimed - 0.005}
    gains = {1: 80 - 100 * (aimed - 0.45) ** 2, 2: 60 + 10 * (aimed - 0.005)}
    table = model_params.gain_table(*gain_files(tmp_path, reached, gains))
    for mv in model_params.GAIN_MV:
        assert table[f"ota1_gain_db_{mv}mv"] == pytest.approx(80 - 100 * (mv / 1e3 - 0.45) ** 2, abs=0.07)
        assert table[f"ota2_gain_db_{mv}mv"] == pytest.approx(60 + 10 * mv / 1e3, abs=1e-9)
    assert table["ota1_gain_db_450mv"] == pytest.approx(80, abs=1e-9)


def test_gain_sweep_that_falls_short_fails(tmp_path):
    aimed = np.array(model_params.GAIN_SWEEP_MV) / 1e3
    gains = {1: np.full_like(aimed, 80.0), 2: np.full_like(aimed, 80.0)}
    short = {1: aimed, 2: np.clip(aimed, 0.12, 0.78)}
    with pytest.raises(measure.MeasurementError, match="u2"):
        model_params.gain_table(*gain_files(tmp_path, short, gains))
    log, path = gain_files(tmp_path, {1: aimed, 2: aimed}, gains)
    with pytest.raises(measure.MeasurementError, match="gain2_3 missing"):
        model_params.gain_table(log.replace("gain2_3 =", "gain2_3:"), path)


def test_capacitors_from_the_matrix():
    ideal = charge.ideal_matrix()
    values = model_params.capacitor_part(ideal, ideal)
    assert values["unit_pf"] == pytest.approx(0.1)
    assert all(values[f"c{index}_error"] == pytest.approx(0, abs=1e-12) for index in range(1, 8))
    assert values["cp_vg1_pf"] == pytest.approx(0, abs=1e-9)

    # 10 fF more between top7 and vg2, and 0.2 pF from vg1 to a fixed net
    index = charge.NETS.index
    drawn = ideal.copy()
    for a, b in (("top7", "vg2"), ("vg2", "top7")):
        drawn[index(a), index(b)] -= 10e-15
    for net in ("top7", "vg2"):
        drawn[index(net), index(net)] += 10e-15
    drawn[index("vg1"), index("vg1")] += 0.2e-12
    values = model_params.capacitor_part(drawn, drawn)
    unit = (32.3e-12 + 10e-15) / 323
    assert values["unit_pf"] == pytest.approx(unit * 1e12)
    assert values["c7_error"] == pytest.approx(1.01e-12 / (10 * unit) - 1)
    assert values["c4_error"] < 0
    assert values["cp_vg1_pf"] == pytest.approx(0.2, rel=1e-6)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "nominal.params"
    model_params.write(path, model_params.nominal(), "test")
    assert model_params.read(path) == pytest.approx(model_params.nominal())
    assert len(model_params.read(path)) == len(model_params.names())


def test_incomplete_or_garbled_parameters_fail(tmp_path):
    values = model_params.nominal()
    del values["cp_vg2_pf"]
    with pytest.raises(model_params.ParameterError, match="cp_vg2_pf"):
        model_params.write(tmp_path / "a.params", values, "test")
    with pytest.raises(model_params.ParameterError, match="not finite"):
        model_params.write(tmp_path / "b.params", dict(model_params.nominal(), c1_error=float("nan")), "test")
    (tmp_path / "c.params").write_text("unit_pf = 0.1 pF\n")
    with pytest.raises(model_params.ParameterError, match="line 1"):
        model_params.read(tmp_path / "c.params")
    with pytest.raises(model_params.ParameterError, match="missing"):
        model_params.read(tmp_path / "absent.params")


def test_half_rate_names_and_nominal_values():
    names = model_params.names()
    for ota in model_params.OTAS:
        for phase in model_params.PHASES:
            assert f"ota{ota}_ugf_half_phase{phase}_hz" in names
        for edge in ("rise", "fall"):
            assert f"ota{ota}_slew_half_{edge}_v_per_us" in names
    assert len(names) == len(set(names))
    values = model_params.nominal()
    assert values["ota1_ugf_half_phase2_hz"] == pytest.approx(values["ota1_ugf_phase2_hz"] / 2)
    assert values["ota2_slew_half_fall_v_per_us"] == pytest.approx(values["ota2_slew_fall_v_per_us"] / 2)


def test_half_rate_unity_gain_takes_its_own_names():
    values = model_params.nominal()
    feedback = model_params.feedback_factors(values)
    logs = {phase: "\n".join(f"ugf_int{ota}_hz = {2.5e5 * feedback[ota, phase]:.6e}" for ota in (1, 2))
            for phase in (1, 2)}
    result = model_params.unity_gain(logs, feedback, half=1)
    assert sorted(result) == sorted(f"ota{ota}_ugf_half_phase{phase}_hz" for ota in (1, 2) for phase in (1, 2))
    assert result == pytest.approx({name: 2.5e5 for name in result}, rel=1e-6)


def test_half_rate_decks_raise_the_half_pin(tmp_path, monkeypatch):
    held = model_params.held_deck("title", "header", "netlist", 2, control=["op"], half=1)
    assert held.count(".param half=1\n") == 1 and ".param half=0" not in held
    assert model_params.held_deck("title", "header", "netlist", 2, control=["op"]).count(".param half=0\n") == 1
    loop = model_params.loop_deck("header", "netlist", 1, half=1)
    assert loop.count(".param half=1\n") == 1 and "held_filter.spice" not in loop
    assert f".include {model_params.HELD_FILTER}\n" in model_params.loop_deck("header", "netlist", 1)

    # a held filter without its half line cannot be raised
    broken = tmp_path / "held_filter.spice"
    broken.write_text(model_params.HELD_FILTER.read_text().replace(".param half=0\n", ""))
    monkeypatch.setattr(model_params, "HELD_FILTER", broken)
    with pytest.raises(measure.MeasurementError, match="half=0"):
        model_params.held_deck("title", "header", "netlist", 2, control=["op"], half=1)
