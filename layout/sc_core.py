"""Draws sc_core: the unit capacitors of sclp.capacitors in a common-centroid array, and its transmission gates."""

import argparse
import re
from pathlib import Path

import gdstk

from layout.kit import box, kit_cells, label, square
from sclp.capacitors import COUNTS, PLATES, UNIT_SIDE_UM

ROWS, COLUMNS = 19, 17
MIDDLE_ROW, MIDDLE_COLUMN = ROWS // 2, COLUMNS // 2

# odd units on the centre and on two mirrored pairs across it
ODD_PLACES = {"C4": (9, 8), "C2": (9, 7), "C5": (9, 9), "C3": (9, 6), "C6": (9, 10)}

# column pairs in the order they are filled: the capacitors in filling order, the rows that the first of them
# takes (the middle ones, the bottom ones, or the ends so that the last one gets the middle), and the trunks from
# left to right in the left-hand column
PAIRS = [
    (8, ("C4",), "middle", ("C4",)),
    (0, ("C1",), "middle", ("C1",)),
    (2, ("C4",), "middle", ("C4",)),
    (4, ("C7", "C2"), "middle", ("C2", "C7")),
    (6, ("C6", "C3"), "middle", ("C6", "C3")),
    (1, ("C1", "C2"), "middle", ("C1", "C2")),
    (3, ("C4", "C5"), "bottom", ("C4", "C5")),
    (5, ("C3", "C2"), "ends", ("C2", "C3")),
    (7, ("C2", "C5"), "middle", ("C2", "C5")),
]
ROW_ORDER = {
    "middle": lambda row: abs(row - MIDDLE_ROW),
    "bottom": lambda row: row,
    "ends": lambda row: -abs(row - MIDDLE_ROW),
}


PITCH_X, PITCH_Y = 10.6, 9.6
MIM = UNIT_SIDE_UM
RIM = 0.6
BOTTOM_GAP = 6.0
TRUNK_X = (1.415, 6.695)
TRACK_X = (-0.955, -1.455)
TAB_Y = 3.805
DROP_Y = -3.0
BUS_TOP, BUS_PITCH = -16.0, 1.2
CLOCK_PITCH = 1.2
GATE_PITCH = 4.0

# channel buses from the array downwards; agnd runs between the virtual grounds and the driven plates
CHANNEL = ["vss", "top6", "u1", "top1", "agnd", "vg1", "bot36", "bot15", "vg2", "agnd", "u2", "top5", "top3", "vin",
           "agnd", "top7"]
NMOS_CLOCKS = ["p1", "p2", "p1e", "p2e"]
PMOS_CLOCKS = ["p1b", "p2b", "p1eb", "p2eb"]


def mirror(place):
    row, column = place
    return ROWS - 1 - row, COLUMNS - 1 - column


def placement(counts=COUNTS):
    """{(row, column): capacitor} for the 17 by 19 array, every unit paired with its mirror about the centre."""
    left = dict(counts)
    grid = {}
    odd = {name for name, count in counts.items() if count % 2}
    if odd != set(ODD_PLACES):
        raise ValueError(f"odd counts {sorted(odd)} do not match the odd places {sorted(ODD_PLACES)}")
    for name, place in ODD_PLACES.items():
        grid[place] = name
        left[name] -= 1

    for column, names, order, _ in PAIRS:
        rows = [row for row in range(ROWS) if (row, column) not in grid]
        if column == MIDDLE_COLUMN:
            rows = [row for row in rows if row < MIDDLE_ROW]
        rows.sort(key=ROW_ORDER[order])
        for row in rows:
            name = next((name for name in names if left[name] >= 2), None)
            if name is None:
                raise ValueError(f"column {column} has room left but {names} have no units left")
            grid[(row, column)] = grid[mirror((row, column))] = name
            left[name] -= 2

    if any(left.values()) or len(grid) != ROWS * COLUMNS:
        raise ValueError(f"units not placed: {left}")
    return grid


def column_nets(grid, column):
    """Top-plate nets of one column in trunk order, and its bottom-plate nets in track order."""
    names = next(tracks for pair, _, _, tracks in PAIRS if column in (pair, COLUMNS - 1 - pair))
    present = [name for name in names if any(grid[(row, column)] == name for row in range(ROWS))]
    if column > MIDDLE_COLUMN:
        present.reverse()
    tops = [PLATES[name][0] for name in present]
    bottoms = list(dict.fromkeys(PLATES[name][1] for name in present))
    return tops, bottoms


def run_continues(grid, row, column):
    """Whether the plate below this one in its column carries the same bottom net."""
    return row > 0 and PLATES[grid[(row - 1, column)]][1] == PLATES[grid[(row, column)]][1]


def transmission_gates(path="circuit/sc_core.spice"):
    """(a, b, nmos gate, pmos gate, nmos w, pmos w) for each gate, read from the schematic."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"x([np])(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s+w=([\d.]+)u", line)
        if match:
            kind, name, drain, gate, source, width = match.groups()
            devices.setdefault(name, {})[kind] = (drain, gate, source, float(width))
    gates = []
    for name, pair in devices.items():
        (a, n_gate, b, n_width), (pa, p_gate, pb, p_width) = pair["n"], pair["p"]
        if {a, b} != {pa, pb}:
            raise ValueError(f"gate {name}: nmos and pmos do not share their terminals")
        gates.append((name, a, b, n_gate, p_gate, n_width, p_width))
    return gates


def draw(out):
    grid = placement()
    gates = transmission_gates()
    library = gdstk.Library("sc_core")
    sizes = {"cmim_unit": ("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"})}
    sizes |= {f"nmos_{g[5]:g}": ("nmos", {"w": f"{g[5]:g}u", "l": "0.5u"}) for g in gates}
    sizes |= {f"pmos_{g[6]:g}": ("pmos", {"w": f"{g[6]:g}u", "l": "0.5u"}) for g in gates}
    kit = kit_cells(library, sizes)
    top = library.new_cell("sc_core")
    drops = []  # (net, x, y): Metal4 from y down to the net's bus
    risers = []  # (net, x, y): Metal2 from y up to the net's bus

    def unit_x(column):
        return column * PITCH_X

    def unit_y(row):
        return row * PITCH_Y if row >= 0 else row * PITCH_Y - (BOTTOM_GAP - (PITCH_Y - MIM))

    def stack(x, y):
        for layer, side in (("topvia2", 0.9), ("topmetal1", 1.9), ("topvia1", 0.42), ("metal5", 0.62),
                            ("via4", 0.19)):
            square(top, layer, x, y, side)

    # unit array
    for column in range(COLUMNS):
        tops, bottoms = column_nets(grid, column)
        x = unit_x(column)
        for row in range(ROWS):
            y = unit_y(row)
            top_net, bottom_net = PLATES[grid[(row, column)]]
            top.add(gdstk.Reference(kit["cmim_unit"], (x, y)))
            square(top, "topvia2", x + TRUNK_X[tops.index(top_net)], y + MIM / 2, 0.9)

            # A plate on the same bottom net as the plate below joins it in Metal5 across the gap, so only the
            # lowest plate of each run needs a tab and its column's Metal4 drop starts there
            if run_continues(grid, row, column):
                box(top, "metal5", x - RIM, unit_y(row - 1) + MIM + RIM - 0.1, x + MIM + RIM, y - RIM + 0.1)
                continue
            # Via4 keeps 0.81 um from every MIM, so it sits on a tab past the plate's rim (MIM.i)
            track = x + TRACK_X[bottoms.index(bottom_net)]
            box(top, "metal5", track - 0.145, y + TAB_Y, x - RIM + 0.3, y + TAB_Y + 0.5)
            square(top, "via4", track, y + TAB_Y + 0.25, 0.19)

        for index, net in enumerate(tops):
            trunk = x + TRUNK_X[index]
            highest = max(row for row in range(ROWS) if PLATES[grid[(row, column)]][0] == net)
            box(top, "topmetal2", trunk - 1.0, DROP_Y - 0.95, trunk + 1.0, unit_y(highest) + MIM / 2 + 0.95)
            stack(trunk, DROP_Y)
            drops.append((net, trunk, DROP_Y))
        for index, net in enumerate(bottoms):
            highest = max(row for row in range(ROWS)
                          if PLATES[grid[(row, column)]][1] == net and not run_continues(grid, row, column))
            drops.append((net, x + TRACK_X[index], unit_y(highest) + TAB_Y + 0.25))

    # dummy ring, both plates on vss
    ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if row in (-1, ROWS) or column in (-1, COLUMNS)]
    left, right = unit_x(-1) - 4.6, unit_x(COLUMNS) + MIM + 4.6
    bottom, upper = unit_y(-1) - 2.6, unit_y(ROWS) + MIM + 4.6
    for row, column in ring:
        x, y = unit_x(column), unit_y(row)
        top.add(gdstk.Reference(kit["cmim_unit"], (x, y)))
        via_x, via_y = x + TRUNK_X[0], y + 1.45
        square(top, "topvia2", via_x, via_y, 0.9)
        if row == -1:
            box(top, "topmetal2", via_x - 1.0, bottom, via_x + 1.0, via_y + 0.95)
        elif row == ROWS:
            box(top, "topmetal2", via_x - 1.0, via_y - 0.95, via_x + 1.0, upper)
        elif column == -1:
            box(top, "topmetal2", left, via_y - 1.0, via_x + 0.95, via_y + 1.0)
        else:
            box(top, "topmetal2", via_x - 0.95, via_y - 1.0, right, via_y + 1.0)
        if (row, column + 1) in ring:
            box(top, "metal5", x + MIM, y - RIM, unit_x(column + 1), y + MIM + RIM)
        if (row + 1, column) in ring:
            box(top, "metal5", x - RIM, y + MIM, x + MIM + RIM, unit_y(row + 1))
    for x0, y0, x1, y1 in ((left, bottom, left + 2.0, upper), (right - 2.0, bottom, right, upper),
                           (left, upper - 2.0, right, upper), (left, bottom, right, bottom + 2.0)):
        box(top, "topmetal2", x0, y0, x1, y1)
    corner_x, corner_y = left + 1.0, unit_y(-1) + 1.0
    box(top, "metal5", corner_x - 0.95, corner_y - 0.95, unit_x(-1), corner_y + 0.95)
    stack(corner_x, corner_y)
    drops.append(("vss", corner_x, corner_y))

    # agnd strip in Metal5 between the bottom row's plates and the top-plate drops below it
    shield_y = -(RIM + 0.3 + 0.25)
    shield_x = unit_x(COLUMNS - 1) + MIM + 1.2
    box(top, "metal5", unit_x(0) - 1.6, shield_y - 0.25, shield_x + 0.25, shield_y + 0.25)
    square(top, "via4", shield_x, shield_y, 0.19)
    drops.append(("agnd", shield_x, shield_y))

    # channel buses, pmos clocks, gate row and nmos clocks, from the array downwards
    bus_y = {}
    for index, net in enumerate(CHANNEL):
        bus_y.setdefault(net, []).append(BUS_TOP - index * BUS_PITCH)
    clock_top = BUS_TOP - len(CHANNEL) * BUS_PITCH - 0.6
    bus_y |= {net: [clock_top - index * CLOCK_PITCH] for index, net in enumerate(PMOS_CLOCKS)}
    gate_y = clock_top - (len(PMOS_CLOCKS) - 1) * CLOCK_PITCH - 6.6
    bus_y |= {net: [gate_y - 2.5 - index * CLOCK_PITCH] for index, net in enumerate(NMOS_CLOCKS)}
    pmos_y, tie_y = gate_y + 2.2, gate_y + 5.2
    spans = {net: [] for net in bus_y}

    # transmission gates: nmos above the substrate tie, pmos in one n-well above them
    for slot, (name, a, b, n_gate, p_gate, n_width, p_width) in enumerate(gates):
        x = slot * GATE_PITCH
        top.add(gdstk.Reference(kit[f"nmos_{n_width:g}"], (x, gate_y)))
        top.add(gdstk.Reference(kit[f"pmos_{p_width:g}"], (x, pmos_y)))
        for strip, net in ((0.15, a), (1.03, b)):
            box(top, "metal1", x + strip - 0.08, gate_y + n_width - 0.1, x + strip + 0.08, pmos_y + 0.1)
            box(top, "metal1", x + strip - 0.15, gate_y + 1.35, x + strip + 0.15, gate_y + 1.75)
            square(top, "via1", x + strip, gate_y + 1.55, 0.19)
            risers.append((net, x + strip, gate_y + 1.55))
        for poly_y, contact_y, net in ((gate_y - 0.55, gate_y - 0.39, n_gate),
                                       (pmos_y + p_width + 0.18, pmos_y + p_width + 0.39, p_gate)):
            box(top, "gatpoly", x + 0.34, poly_y, x + 0.84, poly_y + 0.37)
            square(top, "cont", x + 0.59, contact_y, 0.16)
            square(top, "metal1", x + 0.59, contact_y, 0.3)
            square(top, "via1", x + 0.59, contact_y, 0.19)
            bus = bus_y[net][0]
            box(top, "metal2", x + 0.49, min(bus, contact_y) - 0.145, x + 0.69, max(bus, contact_y) + 0.145)
            square(top, "via2", x + 0.59, bus, 0.19)
            spans[net].append(x + 0.59)

    # substrate tie under the nmos, n-well tie over the pmos
    tie_left, tie_right = -7.0, (len(gates) - 1) * GATE_PITCH + 2.2
    box(top, "activ", tie_left, gate_y - 1.45, tie_right, gate_y - 0.95)
    box(top, "psd", tie_left - 0.1, gate_y - 1.55, tie_right + 0.1, gate_y - 0.85)
    box(top, "metal1", tie_left, gate_y - 1.45, tie_right, gate_y - 0.95)
    box(top, "activ", -1.0, tie_y, tie_right, tie_y + 0.4)
    box(top, "metal1", -1.0, tie_y, tie_right, tie_y + 0.4)
    box(top, "nwell", -1.24, pmos_y - 0.31, tie_right + 0.24, tie_y + 0.64)
    x = tie_left + 0.2
    while x + 0.2 < tie_right:
        square(top, "cont", x, gate_y - 1.2, 0.16)
        if x > -0.8:
            square(top, "cont", x, tie_y + 0.2, 0.16)
        x += 0.5
    label(top, "metal1", "vss", tie_left + 0.3, gate_y - 1.2)
    label(top, "metal1", "vdd", tie_right - 0.3, tie_y + 0.2)

    # vss from the substrate tie up to its bus; the agnd buses joined
    square(top, "via1", tie_left + 1.0, gate_y - 1.2, 0.19)
    risers.append(("vss", tie_left + 1.0, gate_y - 1.2))
    joint = tie_left + 3.0
    box(top, "metal2", joint - 0.1, min(bus_y["agnd"]) - 0.145, joint + 0.1, max(bus_y["agnd"]) + 0.145)
    for y in bus_y["agnd"]:
        square(top, "via2", joint, y, 0.19)
    spans["agnd"].append(joint)

    for net, x, y in drops:
        bus = bus_y[net][0]
        box(top, "metal4", x - 0.13, bus - 0.145, x + 0.13, y + 0.145)
        square(top, "via3", x, bus, 0.19)
        spans[net].append(x)
    for net, x, y in risers:
        bus = min(bus_y[net])
        box(top, "metal2", x - 0.1, y - 0.145, x + 0.1, bus + 0.145)
        square(top, "via2", x, bus, 0.19)
        spans[net].append(x)
    for net, ys in bus_y.items():
        for y in ys:
            box(top, "metal3", min(spans[net]) - 0.3, y - 0.2, max(spans[net]) + 0.3, y + 0.2)
        label(top, "metal3", net, min(spans[net]), ys[-1])

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/sc_core.gds")
    args = parser.parse_args()
    draw(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
