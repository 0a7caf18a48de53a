import gdstk
import pytest

from layout.clkgen import COLUMNS, OUTPUTS, Drawing, draw, read_schematic, track_order


def test_columns_hold_every_transistor_once():
    devices, capacitors = read_schematic()
    placed = [name for column in COLUMNS for name in column]
    assert sorted(placed) == sorted(devices)
    assert len(capacitors) == 4


def test_outputs_are_the_top_tracks_in_order():
    devices, _ = read_schematic()
    nets = {net for device in devices.values() for net in (device.drain, device.gate, device.source)}
    order = track_order(sorted(nets - {"vdd", "vss"}))
    assert order[-len(OUTPUTS):] == list(reversed(OUTPUTS))
    assert order[:4] == ["d1", "f1", "d2", "f2"]


def test_nets_apart_or_joined():
    drawing = Drawing(gdstk.Cell("probe"))
    drawing.run("metal2", "a", 0.0, 0.0, 0.2, 5.0)
    drawing.run("metal2", "a", 0.1, 0.0, 0.3, 5.0)
    drawing.run("metal2", "b", 0.6, 0.0, 0.8, 5.0)
    drawing.run("metal4", "c", 0.35, 0.0, 0.6, 5.0)
    drawing.check()
    drawing.run("metal2", "a", 0.45, 0.0, 0.55, 1.0)
    with pytest.raises(ValueError, match="metal2"):
        drawing.check()


def test_crossed_nor_pairs_are_refused(tmp_path):
    columns = [{("xna", "xpa"): ("xna", "xpb"), ("xnb", "xpb"): ("xnb", "xpa")}.get(column, column)
               for column in COLUMNS]
    with pytest.raises(ValueError, match="apart"):
        draw(tmp_path / "clkgen.gds", columns)


def test_missing_transistor_is_refused(tmp_path):
    columns = [column for column in COLUMNS if column != ("1vn", "1vp")]
    with pytest.raises(ValueError, match="1vn"):
        draw(tmp_path / "clkgen.gds", columns)
