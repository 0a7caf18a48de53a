from collections import Counter

import pytest

from layout import bias_ref
from layout.bias_ref import (CORE_COLUMNS, CORE_ROWS, PITCH_X, TRIM_COLUMNS, TRIM_NETS, TRIM_ROWS, check_centroids,
                             core_placement, row_pitch, trim_placement, unit_positions)


def trim_counts():
    units = {device[2][0]: device[5] for device in bias_ref.parse() if device[0].startswith("xmu")}
    return {net: units[net] for net in TRIM_NETS}


def check(grid, tracks):
    check_centroids(unit_positions(grid, 0.0, tracks), PITCH_X, row_pitch(tracks))


def split_placement():
    """ib1's units all in the left half of the array, ib2's in the right half."""
    grid = {}
    for mirror, columns in (("d1", range(TRIM_COLUMNS // 2)), ("d2", range(TRIM_COLUMNS // 2, TRIM_COLUMNS))):
        cells = iter([(row, column) for column in columns for row in range(TRIM_ROWS)])
        for net, count in trim_counts().items():
            if net.startswith(mirror):
                for _ in range(count):
                    grid[next(cells)] = net
    return grid


def test_trim_units_match_the_schematic():
    grid = trim_placement()
    assert len(grid) == TRIM_ROWS * TRIM_COLUMNS
    assert Counter(grid.values()) == trim_counts()
    assert trim_counts() == {"d1b": 27, "d1t0": 1, "d1t1": 2, "d1t2": 4, "d1t3": 8,
                             "d2b": 27, "d2t0": 1, "d2t1": 2, "d2t2": 4, "d2t3": 8}


def test_core_pair_is_one_to_four():
    grid = core_placement()
    assert len(grid) == CORE_ROWS * CORE_COLUMNS
    assert Counter(grid.values()) == {"xm1": 18, "xm2": 72}


def test_drawn_placements_hold_their_centroids():
    check(trim_placement(), len(TRIM_NETS))
    check(core_placement(), 3)


def test_split_placement_is_refused():
    grid = split_placement()
    assert Counter(grid.values()) == trim_counts()
    with pytest.raises(ValueError, match="centroid"):
        check(grid, len(TRIM_NETS))


def test_drawing_refuses_a_split_placement(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_ref, "trim_placement", split_placement)
    with pytest.raises(ValueError, match="d1"):
        bias_ref.draw(tmp_path / "bias_ref.gds")
    assert not (tmp_path / "bias_ref.gds").exists()

