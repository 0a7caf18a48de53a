import gdstk
import pytest

from layout.ota import NMOS_GROUPS, PMOS_GROUPS, PORTS, check_groups, check_verticals, draw, schematic

DEVICES = schematic()


def replaced(groups, index, slots):
    return [(net, slots if number == index else held) for number, (net, held) in enumerate(groups)]


def test_drawn_placement_is_accepted():
    check_groups(PMOS_GROUPS, NMOS_GROUPS, DEVICES)


def test_pair_off_centre_is_refused():
    pair = ["dummy:xm1", "xm1", "xm1", "xm2", "xm2", "dummy:xm1"]
    with pytest.raises(ValueError, match="centroids"):
        check_groups(replaced(PMOS_GROUPS, 0, pair), NMOS_GROUPS, DEVICES)


def test_pair_without_dummies_is_refused():
    with pytest.raises(ValueError, match="dummy"):
        check_groups(replaced(PMOS_GROUPS, 0, ["xm1", "xm2", "xm2", "xm1"]), NMOS_GROUPS, DEVICES)


def test_missing_finger_is_refused():
    bias = list(PMOS_GROUPS[1][1])
    bias.remove("xm7")
    with pytest.raises(ValueError, match="xm7"):
        check_groups(replaced(PMOS_GROUPS, 1, bias), NMOS_GROUPS, DEVICES)


def test_bias_unit_outside_its_row_is_refused():
    bias = list(PMOS_GROUPS[1][1])
    bias.remove("xmt")
    pmos = [PMOS_GROUPS[0], ("vdd", bias), ("vdd", ["xmt"])]
    with pytest.raises(ValueError, match="one group"):
        check_groups(pmos, NMOS_GROUPS, DEVICES)


def test_load_apart_is_refused():
    load = ["dummy:xm3", "xm3", "dummy:xm3", "xm4", "dummy:xm4"]
    with pytest.raises(ValueError, match="side by side"):
        check_groups(PMOS_GROUPS, replaced(NMOS_GROUPS, 0, load), DEVICES)


def test_wrong_kind_is_refused():
    with pytest.raises(ValueError, match="no nmos"):
        check_groups(PMOS_GROUPS, replaced(NMOS_GROUPS, 1, list(NMOS_GROUPS[1][1]) + ["dummy:xm7"]), DEVICES)


def test_crossing_risers_are_refused():
    check_verticals([("a", 1.0, 0.0, 5.0), ("a", 1.2, 0.0, 5.0), ("b", 1.0, 5.5, 9.0)], "Metal2", (0.1, 0.21))
    with pytest.raises(ValueError, match="collide"):
        check_verticals([("a", 1.0, 0.0, 5.0), ("b", 1.3, 4.0, 9.0)], "Metal2", (0.1, 0.21))


def test_every_port_labelled_once(tmp_path):
    out = tmp_path / "ota.gds"
    draw(str(out))
    top = next(cell for cell in gdstk.read_gds(str(out)).top_level() if cell.name == "ota")
    assert sorted(text.text for text in top.labels) == sorted(PORTS)
