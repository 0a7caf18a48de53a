from pathlib import Path

import numpy as np
import pytest

from sclp import breakpoints

HALF = 12.5e-6
STEP = 5e-9
VDD = 1.2


def square(time, edges, start_high):
    """A logic wave that starts high or low and toggles at each of the given instants."""
    toggles = np.searchsorted(np.sort(edges), time, side="right")
    return VDD * ((toggles + int(start_high)) % 2)


def phase_waves(path, delays, periods=10, half=HALF):
    """clk high in the first half of each period from t = 0; p1 follows clk and p2 its complement, each edge
    delays[name][k] after the k-th clk edge."""
    time = np.arange(0, 2 * periods * half, STEP)
    clk_edges = half * np.arange(1, 2 * periods)
    clk = square(time, clk_edges, True)
    p1 = square(time, clk_edges + delays["p1"][:len(clk_edges)], True)
    p2 = square(time, clk_edges + delays["p2"][:len(clk_edges)], False)
    np.savetxt(path, np.column_stack([time, clk, time, p1, time, p2]))
    return path


def typical(count=19):
    return {"p1": np.full(count, 70e-9), "p2": np.full(count, 357e-9)}


def test_edges_inside_the_windows_pass(tmp_path):
    latest = breakpoints.check(phase_waves(tmp_path / "inside.dat", typical()))
    assert latest == pytest.approx(357e-9, abs=2 * STEP)


def test_an_edge_beyond_the_windows_fails(tmp_path):
    delays = typical()
    delays["p2"][6] = breakpoints.WINDOW_S + 40e-9
    with pytest.raises(breakpoints.EdgeError, match="p2 switches .* beyond the breakpoint windows"):
        breakpoints.check(phase_waves(tmp_path / "late.dat", delays))


def test_an_edge_within_the_guard_fails(tmp_path):
    delays = typical()
    delays["p1"][3] = breakpoints.WINDOW_S - breakpoints.GUARD_S / 2
    with pytest.raises(breakpoints.EdgeError, match="p1 switches"):
        breakpoints.check(phase_waves(tmp_path / "guard.dat", delays))


def test_a_phase_that_stops_fails(tmp_path):
    path = phase_waves(tmp_path / "stuck.dat", typical())
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    np.savetxt(path, data)
    with pytest.raises(breakpoints.EdgeError, match="p2 has 0 edges"):
        breakpoints.check(path)


@pytest.mark.parametrize("period", [25e-6, 50e-6])
def test_the_bench_sources_give_the_windows(period):
    assert np.allclose(breakpoints.deck_offsets(period=period), breakpoints.offsets(), rtol=0, atol=1e-13)


def test_the_windows_follow_the_half_rate_edges(tmp_path):
    assert breakpoints.check(phase_waves(tmp_path / "half.dat", typical(), half=2 * HALF)) == pytest.approx(
        357e-9, abs=2 * STEP)
    delays = typical()
    delays["p2"][5] = breakpoints.WINDOW_S + 40e-9
    with pytest.raises(breakpoints.EdgeError, match="p2 switches"):
        breakpoints.check(phase_waves(tmp_path / "late.dat", delays, half=2 * HALF))


def test_a_source_at_a_fixed_time_is_refused_at_the_half_rate(tmp_path):
    pins = tmp_path / "pins.spice"
    pins.write_text("vbreak0 break0 0 pulse(0 1 12502.5n 20n 20n 20n 12.5u)\n")
    assert len(breakpoints.deck_offsets(pins)) == 4
    with pytest.raises(breakpoints.EdgeError, match="every clk edge"):
        breakpoints.deck_offsets(pins, period=50e-6)


def test_a_garbled_pulse_field_is_refused(tmp_path):
    pins = tmp_path / "pins.spice"
    pins.write_text("vbreak0 break0 0 pulse(0 1 {period * 2 + 2.5n} 20n 20n 20n {period / 2})\n")
    with pytest.raises(breakpoints.EdgeError, match="cannot read the pulse field"):
        breakpoints.deck_offsets(pins)


def test_a_source_on_another_period_is_refused(tmp_path):
    pins = tmp_path / "pins.spice"
    pins.write_text("vbreak0 break0 0 pulse(0 1 12502.5n 20n 20n 20n 25u)\n")
    with pytest.raises(breakpoints.EdgeError, match="every clk edge"):
        breakpoints.deck_offsets(pins)


def test_the_windows_hold_the_slow_chain_with_margin():
    table = Path(__file__).resolve().parent.parent / "build" / "tables" / "delay_ss.csv"
    chain = breakpoints.chain_delay(table)
    assert 300e-9 < chain < 600e-9
    assert breakpoints.WINDOW_S - breakpoints.GUARD_S >= breakpoints.MARGIN * chain
