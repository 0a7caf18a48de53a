import numpy as np
import pytest

from sclp import spice


def test_a_divider_runs_and_writes_its_columns(tmp_path):
    deck = "\n".join(["divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "op",
                      "wrdata divider.dat v(b)", ".endc", ".end"])
    values = spice.run(deck + "\n", tmp_path, "divider")
    assert values[0, 1] == pytest.approx(0.75)


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = "\n".join(["broken", "v1 a 0 1", "r1 a b 1k", ".control", "op", "let x = v(nowhere)",
                      "wrdata broken.dat v(a)", ".endc", ".end"])
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run(deck + "\n", tmp_path, "broken")


def test_a_deck_that_writes_nothing_fails(tmp_path):
    deck = "\n".join(["silent", "v1 a 0 1", "r1 a 0 1k", ".control", "op", ".endc", ".end"])
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.run(deck + "\n", tmp_path, "silent")


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        spice.header("nokit")
