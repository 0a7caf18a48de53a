import numpy as np
import pytest

from sclp import half_rate_supply, macro


def test_half_rate_idle_deck_sets_half_and_the_period_after_the_pins():
    full = macro.idle_deck("header.lib", "cells.spice", 8, 150e-6)
    half = macro.idle_deck("header.lib", "cells.spice", 8, 300e-6, half=True)
    assert "half=1" not in full and "tran 0.5u 0.00015\n" in full
    assert half.index("filter_pins.spice") < half.index(".param half=1 period=5e-05")
    assert "tran 0.5u 0.0003\n" in half


def test_idle_currents_count_periods_at_either_rate(tmp_path, monkeypatch):
    # a supply of 5 uA in phase 1 and 3 uA in phase 2 averages 4 uA over whole periods at either rate, and only
    # an average over whole periods gives that
    durations = []

    def fake_run(deck, folder, name):
        period = 50e-6 if "half=1" in deck else 25e-6
        duration = float(deck.split("tran 0.5u ")[1].split()[0])
        durations.append(duration / period)
        time = np.arange(0, duration, 50e-9)
        clk = np.where(time % period < period / 2, 1.2, 0.0)
        supply = -np.where(clk > 0, 5e-6, 3e-6)
        np.savetxt(tmp_path / "idle.dat", np.column_stack([time, clk, time, supply, time, np.full_like(time, 5e-7)]))

    monkeypatch.setattr(macro, "run", fake_run)
    for half in (False, True):
        supply, diode = macro.idle_currents("h", "n", tmp_path, 8, half=half)
        assert supply == pytest.approx(4.0, abs=0.01) and diode == pytest.approx(0.5)
    assert durations == pytest.approx([6, 6])


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        half_rate_supply.main()
    assert "SIGNOFF_HEADER" in str(stop.value)
