import numpy as np
import pytest

from sclp import capacitors, measure, noise, sampled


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
    crossovers = [3e5, 3e5]
    quiet = noise.estimate([flat(1e-12), flat(1e-12)], crossovers, 27)[1]
    single = noise.estimate([flat(100e-9), flat(1e-12)], crossovers, 27)[1]
    double = noise.estimate([flat(200e-9), flat(1e-12)], crossovers, 27)[1]
    assert double["ota1"] == pytest.approx(2 * single["ota1"], rel=1e-6)
    assert single["ota2"] < 1e-3 * single["ota1"]
    hot = noise.estimate([flat(1e-12), flat(1e-12)], crossovers, 4 * 300.15 - 273.15)[1]
    assert hot["ktc"] == pytest.approx(2 * quiet["ktc"], rel=1e-6)


def test_ktc_share_of_the_counts():
    # 2 kT C per period into each virtual ground through the sampled transfer, at 85 C
    assert noise.estimate([flat(1e-12), flat(1e-12)], [3e5, 3e5], 85)[1]["ktc"] == pytest.approx(41e-6, rel=0.05)


def test_flicker_counts_where_white_alone_would_not():
    white = noise.estimate([flat(100e-9), flat(1e-12)], [3e5, 3e5], 27)[1]["ota1"]
    pink = noise.estimate([flat(100e-9, flicker_corner=5e3), flat(1e-12)], [3e5, 3e5], 27)[1]["ota1"]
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


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        noise.main()
    assert "SIGNOFF_HEADER" in str(stop.value)
