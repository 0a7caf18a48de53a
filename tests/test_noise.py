import math

import numpy as np
import pytest

from sclp import capacitors, held, measure, noise, sampled

SAME = [(3e5, 3e5), (3e5, 3e5)]
CLOCK_HZ = 40e3
LOW_BAND = (1.0, 100.0)
# C3 and C6 of the counts table, 35 and 31 units of 0.1 pF
C3, C6 = 3.5e-12, 3.1e-12
QUIET = 1e-12


def flat(density, flicker_corner=0.0):
    frequency = np.logspace(0, 6, 121)
    return frequency, density**2 * (1 + flicker_corner / frequency)


def test_vin_transfer_is_the_ideal_response():
    frequency = np.array([100.0, 1e3, 4e3, 12e3, 19e3])
    assert np.allclose(sampled.transfers(frequency)["vin"], capacitors.response(frequency))


def test_first_ota_error_reaches_vout_with_its_dc_gain():
    counts = capacitors.COUNTS
    gains = sampled.transfers(1.0)
    held = gains["e1a"] + gains["e1b"]
    assert abs(held[0]) == pytest.approx((counts["C6"] + counts["C3"]) / counts["C3"], rel=1e-3)
    assert abs(gains["e2a"][0] + gains["e2b"][0]) < 1e-3


def test_ota_share_scales_with_density_and_ktc_with_temperature():
    crossovers = SAME
    quiet = noise.estimate([flat(1e-12), flat(1e-12)], crossovers, 27)[1]
    single = noise.estimate([flat(100e-9), flat(1e-12)], crossovers, 27)[1]
    double = noise.estimate([flat(200e-9), flat(1e-12)], crossovers, 27)[1]
    assert double["ota1"] == pytest.approx(2 * single["ota1"], rel=1e-6)
    assert single["ota2"] < 1e-3 * single["ota1"]
    hot = noise.estimate([flat(1e-12), flat(1e-12)], crossovers, 4 * 300.15 - 273.15)[1]
    assert hot["ktc"] == pytest.approx(2 * quiet["ktc"], rel=1e-6)


def test_ktc_share_of_the_counts():
    # 2 kT C per period into each virtual ground through the sampled transfer, at 85 C
    assert noise.estimate([flat(1e-12), flat(1e-12)], SAME, 85)[1]["ktc"] == pytest.approx(41e-6, rel=0.05)


def test_first_ota_white_noise_known_answer():
    # below 100 Hz, OTA1's phase-2 error reaches vout with (C6 + C3)/C3, and its white density S is sampled with
    # a noise bandwidth of pi f_c / 2 and spread over 0 to f_s / 2
    density, crossover = 1e-14, 3e5
    expected = math.sqrt(density * math.pi * crossover / CLOCK_HZ * ((C6 + C3) / C3) ** 2 * (LOW_BAND[1] - LOW_BAND[0]))
    assert expected == pytest.approx(9.11e-6, abs=0.01e-6)
    rms = noise.estimate([flat(math.sqrt(density)), flat(QUIET)], SAME, 27, band=LOW_BAND)[1]
    assert rms["ota1"] == pytest.approx(expected, rel=0.01)


def test_each_phase_is_folded_with_its_own_crossover():
    # ss_cold crossovers of OTA1: 380 kHz in phase 1 and 232 kHz in phase 2. Below 100 Hz OTA1 reaches vout in
    # phase 2 alone, and OTA2's error reaches it with unit gain in both phases.
    density, phase1, phase2 = 1e-14, 3.8e5, 2.32e5
    width = LOW_BAND[1] - LOW_BAND[0]
    crossovers = [(phase1, phase2), (phase1, phase2)]
    first = noise.estimate([flat(math.sqrt(density)), flat(QUIET)], crossovers, 27, band=LOW_BAND)[1]
    expected = math.sqrt(density * math.pi * phase2 / CLOCK_HZ * ((C6 + C3) / C3) ** 2 * width)
    assert first["ota1"] == pytest.approx(expected, rel=0.01)
    second = noise.estimate([flat(QUIET), flat(math.sqrt(density))], crossovers, 27, band=LOW_BAND)[1]
    expected = math.sqrt(density * math.pi * (phase1 + phase2) / CLOCK_HZ * width)
    assert second["ota2"] == pytest.approx(expected, rel=0.01)


def test_ktc_known_answer_at_85_c():
    # below 100 Hz the kT/C of C6 and C3, 2 kT (C6 + C3) twice a period into vg1, reaches vout as charge over C3
    kelvin = 85 + 273.15
    expected = math.sqrt(4 * 1.380649e-23 * kelvin * (C6 + C3) / CLOCK_HZ / C3**2 * (LOW_BAND[1] - LOW_BAND[0]))
    assert expected == pytest.approx(5.14e-6, abs=0.01e-6)
    rms = noise.estimate([flat(QUIET), flat(QUIET)], SAME, 85, band=LOW_BAND)[1]
    assert rms["ktc"] == pytest.approx(expected, rel=0.01)


def test_flicker_counts_where_white_alone_would_not():
    white = noise.estimate([flat(100e-9), flat(1e-12)], SAME, 27)[1]["ota1"]
    pink = noise.estimate([flat(100e-9, flicker_corner=5e3), flat(1e-12)], SAME, 27)[1]["ota1"]
    assert pink > 1.1 * white


def test_white_level_needs_points_in_its_band():
    frequency, psd = flat(1e-7)
    assert noise.white_level(frequency, psd, 1e5) == pytest.approx(1e-14)
    with pytest.raises(measure.MeasurementError):
        noise.white_level(frequency, psd, 5e3)


def test_spectrum_file_must_exist_and_be_positive(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        noise.read_spectrum(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("1 1e-7\n10 -1e-7\n")
    with pytest.raises(measure.MeasurementError, match="not positive"):
        noise.read_spectrum(bad)


def test_noise_deck_is_the_loop_deck_with_noise_added():
    loop = noise.loop_deck("header.lib", "cells.spice", 1)
    deck = noise.loop_deck("header.lib", "cells.spice", 2, noise=True)
    assert ".param phase=1" in loop and ".param phase=2" in deck
    assert deck.splitlines()[1:3] == [".include header.lib", ".include cells.spice"]
    assert "held_top.spice" in deck and "$ROOT" not in deck
    assert "noise v(u1) vbreak1" in deck and "noise" not in loop
    assert deck.index("noise v(u1)") > deck.index("loop_gain.spice") and deck.rstrip().endswith(".endc\n.end")


def test_half_rate_deck_holds_half_high_after_the_pins():
    deck = noise.loop_deck("header.lib", "cells.spice", 2, noise=True, deck=noise.RATES["half"][0])
    assert ".param phase=2" in deck and "noise v(vout) vbreak2" in deck
    assert deck.index("held_filter.spice") < deck.index(".param half=1") < deck.index("loop_gain.spice")


def test_loop_deck_without_its_anchors_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ota_loop.sp"
    deck.write_text("title\n.param phase=2\n.control\n.endc\n.end\n")
    with pytest.raises(measure.MeasurementError, match="phase=1"):
        noise.loop_deck("h", "n", 2, deck=deck)
    deck.write_text("title\n.param phase=1\n.control\n.endc\n")
    with pytest.raises(measure.MeasurementError, match="end"):
        noise.loop_deck("h", "n", 2, deck=deck)


def test_crossover_is_read_from_the_log():
    log = "pm_int1_deg = 85.5\nugf_int1_hz         =  4.756500e+05\n"
    assert noise.crossover(log, "ugf_int1_hz") == pytest.approx(4.7565e5)
    with pytest.raises(measure.MeasurementError, match="ugf_int2_hz"):
        noise.crossover(log, "ugf_int2_hz")


def test_held_top_level_follows_the_product():
    assert held.HELD.read_text() == held.generate()
    text = held.generate()
    assert "xota1 vdd vss agnd gate1 u1 ib1 half ota" in text and "vbreak1 gate1 vg1" in text
    assert "xdecouple agnd vss cap_cmim" in text
    assert "cw_vg1 vg1 vss {4e-15 * wireloads}" in text and "xdut." not in text


def test_held_top_level_refuses_a_top_without_two_otas():
    top = ".subckt sc_lowpass vdd vss\nxota1 vdd vss agnd vg1 u1 ib1 ota\n.ends sc_lowpass\n"
    with pytest.raises(held.HeldError, match="two ota"):
        held.held_lines(top, ".subckt ota vdd vss inp inn out ib\n.ends ota\n", "cw_u1 xdut.u1 vss 3f\n")


def test_held_top_level_refuses_a_load_file_without_loads():
    top = held.TOP.read_text()
    with pytest.raises(held.HeldError, match="no cw_"):
        held.held_lines(top, held.OTA.read_text(), "* nothing\n.param wireloads=1\n")


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["noise"])
    with pytest.raises(SystemExit) as stop:
        noise.main()
    assert "SIGNOFF_HEADER" in str(stop.value)


def test_half_rate_scales_with_the_clock():
    # the transfers depend on f / fs alone, so kT/C over half the band at half the clock is the same, and a white
    # OTA density sampled half as often over the same low band gives sqrt(2) times the rms
    _, band, clock = noise.RATES["half"]
    full = noise.estimate([flat(1e-12), flat(1e-12)], SAME, 85)[1]["ktc"]
    assert noise.estimate([flat(1e-12), flat(1e-12)], SAME, 85, band, clock)[1]["ktc"] == pytest.approx(full, rel=0.01)
    density = 1e-14
    full = noise.estimate([flat(math.sqrt(density)), flat(QUIET)], SAME, 27, band=LOW_BAND)[1]["ota1"]
    half = noise.estimate([flat(math.sqrt(density)), flat(QUIET)], SAME, 27, LOW_BAND, clock)[1]["ota1"]
    assert half == pytest.approx(math.sqrt(2) * full, rel=0.01)
