import gdstk
import pytest

from layout.sc_lowpass import check_pins

EDGE = (0.0, 0.0, 100.0, 80.0)
PORTS = ["vdd", "vss", "vin", "vout", "agnd", "clk", "en"]
PLACES = {"vdd": (3, 40), "vss": (10, 40), "vin": (0.3, 30), "vout": (0.3, 32), "agnd": (0.3, 28),
          "clk": (50, 0.3), "en": (51, 0.3)}


def cell(places):
    drawn = gdstk.Cell("macro")
    for name, (x, y) in places.items():
        drawn.add(gdstk.Label(name, (x, y), layer=30, texttype=25))
    return drawn


def test_pins_on_two_sides_are_accepted():
    check_pins(cell(PLACES), EDGE, PORTS)


def test_missing_port_is_refused():
    with pytest.raises(ValueError, match="do not match"):
        check_pins(cell({name: place for name, place in PLACES.items() if name != "en"}), EDGE, PORTS)


def test_pin_inside_the_outline_is_refused():
    with pytest.raises(ValueError, match="clk"):
        check_pins(cell(PLACES | {"clk": (50, 5)}), EDGE, PORTS)


def test_logic_pin_among_the_analog_ones_is_refused():
    with pytest.raises(ValueError, match="one side each"):
        check_pins(cell(PLACES | {"en": (0.3, 50)}), EDGE, PORTS)


def test_port_labelled_twice_is_refused():
    drawn = cell(PLACES)
    drawn.add(gdstk.Label("vin", (0.3, 60), layer=30, texttype=25))
    with pytest.raises(ValueError, match="more than once"):
        check_pins(drawn, EDGE, PORTS)
