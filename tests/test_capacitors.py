import numpy as np
import pytest

from sclp import capacitors


def test_counts_meet_the_ideal_response_bounds():
    result = capacitors.figures()
    assert result["least_attenuation_db"] >= 30.0
    assert result["ripple_db"] <= 1.05
    assert abs(result["gain_1k_db"] - (-0.79)) <= 0.1


def test_unit_is_one_of_the_allowed_sizes():
    assert capacitors.UNIT_PF in (0.1, 0.125)
    side = capacitors.UNIT_SIDE_UM
    assert 1.5 * side**2 + 0.04 * 4 * side == pytest.approx(capacitors.UNIT_PF * 1000, rel=2e-3)


def test_response_matches_the_specification_capacitors():
    specified = {"C1": 6.89, "C2": 5.75, "C3": 3.54, "C4": 6.89, "C5": 5.26, "C6": 3.16, "C7": 1.0}
    counts = {name: value / capacitors.UNIT_PF for name, value in specified.items()}
    assert float(capacitors.gain_db(1e3, counts)) == pytest.approx(-0.789, abs=1e-3)
    stop = np.linspace(12e3, 20e3, 801)
    least = float(capacitors.gain_db(1e3, counts) - capacitors.gain_db(stop, counts).max())
    assert least == pytest.approx(30.1, abs=0.05)


def test_response_is_inverting_at_low_frequency():
    assert capacitors.response(10.0).real < 0


def test_generated_block_of_sc_core_is_current():
    text = open("circuit/sc_core.spice").read()
    assert "\n".join([capacitors.BEGIN, *capacitors.unit_lines(), capacitors.END]) in text
    assert text.count("cap_cmim") == sum(capacitors.COUNTS.values())
