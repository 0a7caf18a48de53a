from pathlib import Path

import pytest

from sclp.fold import device, fold, value

CASES = Path(__file__).parent / "cases" / "fold"


@pytest.fixture(scope="module")
def folded():
    text, before, after = fold(CASES / "mirror_extracted.spice", [CASES / "mirror.spice"], "mirror")
    devices = {}
    for line in text.splitlines():
        if line[0] in "Xx":
            name, nets, model, params = device(line)
            devices[name] = (nets, params)
    return text, before, after, devices


def test_counts(folded):
    _, before, after, devices = folded
    assert (before, after) == (10, 5)
    assert set(devices) == {"xm1", "xm2", "xm3", "xdummy1", "X9"}


def test_widths_follow_schematic(folded):
    devices = folded[3]
    widths = {name: value(devices[name][1]["w"]) for name in ("xm1", "xm2", "xm3")}
    assert widths == pytest.approx({"xm1": 4e-6, "xm2": 8e-6, "xm3": 2e-6})
    assert devices["xm2"][1]["ng"] == "4"


def test_swapped_fingers_keep_their_junctions(folded):
    nets, params = folded[3]["xm1"]
    assert nets == ["in", "in", "vss", "vss"]
    assert value(params["ad"]) == pytest.approx(0.8e-12)
    assert value(params["as"]) == pytest.approx(1.2e-12)
    assert value(params["ps"]) == pytest.approx(8.8e-6)


def test_wire_capacitors_kept(folded):
    text = folded[0]
    assert "Cw0 in vss 1.5e-15" in text and "Cw1 out vss 2.5e-15" in text
    assert text.rstrip().endswith(".ends mirror")


def test_flat_netlist_of_two_cells():
    text, before, after = fold(CASES / "pair_extracted.spice", [CASES / "pair.spice", CASES / "mirror.spice"], "pair")
    names = {device(line)[0] for line in text.splitlines() if line[0] in "Xx"}
    assert (before, after) == (16, 8)
    assert names == {"xleft_xm1", "xleft_xm2", "xleft_xm3", "xright_xm1", "xright_xm2", "xright_xm3", "X14", "X15"}
    assert "Cw0 mid vss 3.5e-15" in text
