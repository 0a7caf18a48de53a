import pytest

from layout.sc_core import COLUMNS, ROWS, column_nets, mirror, placement
from sclp.capacitors import COUNTS

GRID = placement()
CENTRE = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)


def units(name):
    return [place for place, held in GRID.items() if held == name]


def test_every_unit_placed_once():
    assert len(GRID) == ROWS * COLUMNS == sum(COUNTS.values())
    assert {name: len(units(name)) for name in COUNTS} == COUNTS


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_units_pair_about_the_centre(name):
    unpaired = [place for place in units(name) if GRID[mirror(place)] != name or place == mirror(place)]
    assert len(unpaired) == COUNTS[name] % 2


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_centroid_within_half_a_pitch(name):
    places = units(name)
    row = sum(r for r, _ in places) / len(places)
    column = sum(c for _, c in places) / len(places)
    assert abs(row - CENTRE[0]) < 0.5 and abs(column - CENTRE[1]) < 0.5


def test_c7_sits_among_c2_c3_c5():
    for row, column in units("C7"):
        around = {GRID.get((row + dr, column + dc)) for dr in (-1, 0, 1) for dc in (-1, 0, 1)} - {None}
        assert around <= {"C2", "C3", "C5", "C7"}, (row, column, around)


def test_two_trunks_and_two_tracks_a_column():
    for column in range(COLUMNS):
        tops, bottoms = column_nets(GRID, column)
        assert 1 <= len(tops) <= 2 and 1 <= len(bottoms) <= 2


def test_counts_that_do_not_fit_are_refused():
    with pytest.raises(ValueError):
        placement({**COUNTS, "C7": COUNTS["C7"] + 1, "C2": COUNTS["C2"] - 1})
    for change in (2, -2):
        with pytest.raises(ValueError):
            placement({**COUNTS, "C1": COUNTS["C1"] + change})
