"""Draws bias_ref: the core pair and the trim mirrors in common-centroid arrays, the rppd chain, and a row of
plain devices on each side of one bus channel."""

import argparse
import re
from pathlib import Path

import gdstk

from layout.kit import LAYERS, box, kit_cells, label, square

SCHEMATIC = "circuit/bias_ref.spice"
PORTS = ["vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "ib1", "ib2"]

# unit finger of both arrays, 1.5u x 12u, and the array pitches
UNIT = {"w": "1.5u", "l": "12u", "ng": "1"}
UNIT_WIDTH, UNIT_HEIGHT, UNIT_GATE = 12.68, 1.5, (0.34, 12.34)
PITCH_X = UNIT_WIDTH + 0.6
TRACK_PITCH = 0.7
CORE_ROWS, CORE_COLUMNS = 9, 10
TRIM_ROWS, TRIM_COLUMNS = 7, 12
CORE_GROUPS = {"xm1": 18, "xm2": 72}
TRIM_NETS = ["d1b", "d1t0", "d1t1", "d1t2", "d1t3", "d2b", "d2t0", "d2t1", "d2t2", "d2t3"]

# a group's centroid may sit at most half a pitch off the array's centre in each axis, the least that a single
# unit of an array with no middle cell allows
TOLERANCE = 0.5

BUS_PITCH = 0.7
RISER = 0.26
RESISTOR_PITCH = 2.0


def parse(path=SCHEMATIC):
    """Every device of the schematic as (name, model, nodes, w, l, ng), in the schematic's order."""
    devices = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model, nodes = plain[-1], plain[:-1]
        size = {key: float(values[key].rstrip("u")) for key in ("w", "l")}
        devices.append((words[0], model, nodes, size["w"], size["l"], int(values.get("ng", 1))))
    return devices


def mirror(place, rows, columns):
    row, column = place
    return rows - 1 - row, columns - 1 - column


def half(rows, columns):
    """One cell of each mirrored pair, nearest the centre first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = [(row, column) for row in range(rows) for column in range(columns)
             if (row, column) < mirror((row, column), rows, columns)]
    return sorted(cells, key=lambda cell: (abs(cell[0] - centre[0]) + abs(cell[1] - centre[1]), cell))


def core_placement():
    """{(row, column): device} for the core pair, xm1 on every fifth pair across the array."""
    grid = {}
    cells = sorted(half(CORE_ROWS, CORE_COLUMNS))
    for index, cell in enumerate(cells):
        name = "xm1" if index % 5 == 2 else "xm2"
        grid[cell] = grid[mirror(cell, CORE_ROWS, CORE_COLUMNS)] = name
    return grid


def trim_placement():
    """{(row, column): drain net} for both trim mirrors, the two mirrors alternating pair by pair."""
    cells = half(TRIM_ROWS, TRIM_COLUMNS)
    grid = {}

    # the odd units: the trim0 pair straddles the centre, and each base keeps one unit off its pairs
    for cell, (first, second) in zip(cells[:2], (("d1t0", "d2t0"), ("d1b", "d2b"))):
        grid[cell], grid[mirror(cell, TRIM_ROWS, TRIM_COLUMNS)] = first, second
    order = ["d1t1", "d2t1"] + ["d1t2", "d2t2"] * 2 + ["d1t3", "d2t3"] * 4 + ["d1b", "d2b"] * 13
    for cell, net in zip(cells[2:], order, strict=True):
        grid[cell] = grid[mirror(cell, TRIM_ROWS, TRIM_COLUMNS)] = net
    return grid


def check_centroids(positions, pitch_x, pitch_y):
    """Raises ValueError when a group's centroid is off the centre of all units by more than the tolerance."""
    every = [point for points in positions.values() for point in points]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    for group, points in positions.items():
        off_x = sum(x for x, _ in points) / len(points) - centre_x
        off_y = sum(y for _, y in points) / len(points) - centre_y
        if abs(off_x) > TOLERANCE * pitch_x + 1e-6 or abs(off_y) > TOLERANCE * pitch_y + 1e-6:
            raise ValueError(f"{group}: centroid off the centre by ({off_x:.3f}, {off_y:.3f}) um")


def row_pitch(tracks):
    return UNIT_HEIGHT + 0.6 + tracks * TRACK_PITCH + 2.3


def unit_positions(grid, base_y, tracks):
    """{group: [(x, y)]} of the finger centres, column 0 and the last column being dummies."""
    positions = {}
    for (row, column), group in grid.items():
        x = (column + 1) * PITCH_X + sum(UNIT_GATE) / 2
        y = base_y + row * row_pitch(tracks) + UNIT_HEIGHT / 2
        positions.setdefault(group, []).append((x, y))
    return positions


def cell_key(model, w, l, ng):
    return re.sub(r"\W", "_", f"{model}_{w:g}_{l:g}_{ng}")


class Drawing:
    def __init__(self, library, kit):
        self.top = library.new_cell("bias_ref")
        self.kit = kit
        self.m2 = []  # (net, x, y): Metal2 riser from y up to the net's bus
        self.m4 = []  # (net, x, y): Metal4 riser from y down to the net's bus
        self.trunks = {}  # net: [(x, y)] stacks that reach its trunk

    def via_stack(self, x, y, lowest, highest):
        """Vias and landing pads from metal lowest to metal highest at one point."""
        for level in range(lowest, highest):
            square(self.top, f"via{level}", x, y, 0.19)
            if level > lowest:
                box(self.top, f"metal{level}", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def gate_contact(self, x, y):
        box(self.top, "gatpoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        square(self.top, "cont", x, y, 0.16)
        box(self.top, "metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    def device(self, name, nodes, x0, y0):
        """One plain device with its gate contact at its left; returns its right edge."""
        cell = self.kit[name]
        self.top.add(gdstk.Reference(cell, (x0, y0)))
        strips = sorted({(round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3),
                          round((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2, 3))
                         for p in cell.polygons if (p.layer, p.datatype) == LAYERS["metal1"]})
        poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["gatpoly"]]
        poly_right = max(b[1][0] for b in poly)
        active_right = max(p.bounding_box()[1][0] for p in cell.polygons if (p.layer, p.datatype) == LAYERS["activ"])
        drain, gate, source = nodes[:3]
        pmos = "pmos" in name

        # gate fingers joined by a poly bar under the device
        box(self.top, "gatpoly", x0 - 0.75, y0 - 0.8, x0 + poly_right, y0 - 0.08)
        self.gate_contact(x0 - 0.55, y0 - 0.6)
        if pmos:
            box(self.top, "psd", x0 - 0.9, y0 - 0.95, x0 + active_right + 0.18, y0)
        terminals = [(x0 - 0.55, y0 - 0.6, gate)]
        for index, (x, y) in enumerate(strips):
            box(self.top, "metal1", x0 + x - 0.15, y0 + y - 0.2, x0 + x + 0.15, y0 + y + 0.2)
            terminals.append((x0 + x, y0 + y, drain if index % 2 else source))
        for x, y, net in terminals:
            if pmos:
                self.via_stack(x, y, 1, 4)
                self.m4.append((net, x, y))
            else:
                square(self.top, "via1", x, y, 0.19)
                self.m2.append((net, x, y))
        return x0 + active_right

    def row(self, plain, kind, y0):
        """The plain devices of one kind side by side from x = 0; returns the row's right end and top."""
        x, top = 0.0, y0
        for name, model, nodes, w, l, ng in plain:
            if kind in model:
                x = self.device(cell_key(kind, w, l, ng), nodes, x + 1.4, y0)
                top = max(top, y0 + w)
        return x, top

    def resistors(self, chain, x0, y0, rail_y):
        """The rppd chain side by side between two dummies, joined in Metal1 at alternate ends."""
        cell = self.kit["rppd"]
        bottom, top = -0.28, 32.18
        names = ["dummy"] + [name for name, *_ in chain] + ["dummy"]
        for index in range(len(names)):
            x = x0 + index * RESISTOR_PITCH
            self.top.add(gdstk.Reference(cell, (x, y0)))
            if 1 <= index < len(names) - 1:
                end = bottom if index % 2 else top
                box(self.top, "metal1", x + 0.02, y0 + end - 0.15, x + RESISTOR_PITCH + 0.48, y0 + end + 0.15)
        box(self.top, "metal1", x0 + 0.02, rail_y, x0 + 0.48, y0 + bottom)
        last = x0 + (len(names) - 1) * RESISTOR_PITCH
        box(self.top, "metal1", last + 0.02, rail_y, last + 0.48, y0 + bottom)
        for index, net in ((0, "vss"), (1, chain[0][2][0]), (len(names) - 2, "vss")):
            x = x0 + index * RESISTOR_PITCH + 0.25
            square(self.top, "via1", x, y0 + top, 0.19)
            self.m2.append((net, x, y0 + top))
        return last + 0.7

    def array(self, grid, rows, columns, nets, base_y, tracks, groups):
        """One array of unit fingers: a substrate tie and a Metal2 gate bus under every row, the drain and
        source tracks over it, and a dummy at each end of every row."""
        pitch = row_pitch(len(tracks))
        unit = self.kit["unit"]
        right = (columns + 2) * PITCH_X
        for row in range(rows):
            y = base_y + row * pitch
            track_y = {net: y + UNIT_HEIGHT + 0.6 + index * TRACK_PITCH for index, net in enumerate(tracks)}
            spans = {net: [] for net in tracks}
            gate = (UNIT_GATE[0] + UNIT_GATE[1]) / 2

            # substrate tie
            box(self.top, "activ", -0.5, y - 2.0, right, y - 1.5)
            box(self.top, "psd", -0.6, y - 2.1, right + 0.1, y - 1.4)
            box(self.top, "metal1", -0.5, y - 2.0, right, y - 1.5)
            x = -0.2
            while x < right - 0.2:
                square(self.top, "cont", x, y - 1.75, 0.16)
                x += 1.0
            self.trunks.setdefault("vss", []).append((right + 0.3, y - 1.75, 1))
            box(self.top, "metal1", right - 0.1, y - 2.0, right + 0.45, y - 1.5)

            for column in range(columns + 2):
                x = column * PITCH_X
                self.top.add(gdstk.Reference(unit, (x, y)))
                group = grid.get((row, column - 1)) if 0 < column <= columns else None
                if group is None:
                    # dummy: gate, source and drain on the tie
                    self.gate_contact(x + 0.59, y - 0.6)
                    box(self.top, "gatpoly", x + 0.39, y - 0.4, x + 0.79, y - 0.08)
                    box(self.top, "metal1", x + 0.07, y - 0.8, x + 0.59, y - 0.4)
                    drain, source = "vss", "vss"
                else:
                    drain, source = nets[group]
                    self.gate_contact(x + gate, y - 0.6)
                    box(self.top, "gatpoly", x + gate - 0.2, y - 0.4, x + gate + 0.2, y - 0.08)
                    square(self.top, "via1", x + gate, y - 0.6, 0.19)
                for strip, net in ((0.15, source), (UNIT_WIDTH - 0.15, drain)):
                    if net == "vss":
                        box(self.top, "metal1", x + strip - 0.08, y - 1.6, x + strip + 0.08, y + 0.1)
                        continue
                    box(self.top, "metal1", x + strip - 0.08, y + 1.0, x + strip + 0.08, track_y[net])
                    box(self.top, "metal1", x + strip - 0.15, track_y[net] - 0.2, x + strip + 0.15, track_y[net] + 0.2)
                    square(self.top, "via1", x + strip, track_y[net], 0.19)
                    spans[net].append(x + strip)

            # gate bus and tracks, each to its trunk at the right
            box(self.top, "metal2", PITCH_X + gate - 0.3, y - 0.75, right, y - 0.45)
            self.trunks.setdefault("vgn", []).append((right, y - 0.6, 2))
            for net, xs in spans.items():
                if xs:
                    box(self.top, "metal2", min(xs) - 0.15, track_y[net] - 0.15, right, track_y[net] + 0.15)
                    self.trunks.setdefault(net, []).append((right, track_y[net], 2))

        positions = unit_positions(grid, base_y, len(tracks))
        check_centroids({group: positions[group] for group in groups}, PITCH_X, pitch)
        return base_y + rows * pitch, right


def draw(out):
    devices = parse()
    by_name = {device[0]: device for device in devices}
    arrays = {"xm1", "xm2"} | {name for name in by_name if name.startswith("xmu")}
    resistors = [device for device in devices if device[1] == "rppd"]
    plain = [device for device in devices if device[0] not in arrays and device[1] != "rppd"]
    for name, expected in (("xm1", 18), ("xm2", 72)):
        if (by_name[name][3], by_name[name][4], by_name[name][5]) != (1.5 * expected, 12, expected):
            raise ValueError(f"{name} is no longer {expected} unit fingers")
    trim_nets = {by_name[name][2][0]: by_name[name] for name in by_name if name.startswith("xmu")}
    if sorted(trim_nets) != sorted(TRIM_NETS) or any(d[3] != 1.5 * d[5] or d[4] != 12 for d in trim_nets.values()):
        raise ValueError("the trim units are no longer 1.5u x 12u fingers on the drains of the placement")

    library = gdstk.Library("bias_ref")
    sizes = {"unit": ("nmos", UNIT), "rppd": ("rppd", {"w": "0.5u", "l": "31.9u", "b": "0"})}
    for _, model, _, w, l, ng in plain:
        kind = "pmos" if "pmos" in model else "nmos"
        sizes[cell_key(kind, w, l, ng)] = (kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    kit = kit_cells(library, sizes)
    drawing = Drawing(library, kit)
    top = drawing.top

    # substrate rail and nmos row with the resistor chain
    rail_y, nmos_y = 0.0, 2.0
    box(top, "activ", -3.0, rail_y, 0, rail_y + 0.5)
    x, nmos_top = drawing.row(plain, "nmos", nmos_y)
    x = drawing.resistors(resistors, x + 1.5, nmos_y + 0.6, rail_y + 0.25)
    nmos_top = max(nmos_top, nmos_y + 33.0)
    nmos_right = x
    box(top, "activ", -3.0, rail_y, nmos_right, rail_y + 0.5)
    box(top, "psd", -3.1, rail_y - 0.1, nmos_right + 0.1, rail_y + 0.6)
    box(top, "metal1", -3.0, rail_y, nmos_right, rail_y + 0.5)
    for index in range(int((nmos_right + 2.6) / 0.5)):
        square(top, "cont", -2.8 + index * 0.5, rail_y + 0.25, 0.16)
    square(top, "via1", -2.5, rail_y + 0.25, 0.19)
    drawing.m2.append(("vss", -2.5, rail_y + 0.25))

    # bus channel, one Metal3 bus a net
    nets = list(dict.fromkeys(PORTS + [net for _, _, nodes, *_ in devices for net in nodes[:3]]
                              + TRIM_NETS + ["vgn", "nr", "vgp"]))
    nets = [net for net in nets if not re.fullmatch(r"nr\d", net)]
    channel_y = nmos_top + 1.5
    bus_y = {net: channel_y + index * BUS_PITCH for index, net in enumerate(nets)}
    channel_top = channel_y + (len(nets) - 1) * BUS_PITCH

    # pmos row in one n-well under its well tie
    pmos_y = channel_top + 2.5
    pmos_right, pmos_top = drawing.row(plain, "pmos", pmos_y)
    tie_y = pmos_top + 1.5
    box(top, "activ", -3.0, tie_y, pmos_right, tie_y + 1.0)
    box(top, "metal1", -3.0, tie_y, pmos_right, tie_y + 1.0)
    box(top, "nwell", -3.4, pmos_y - 1.3, pmos_right + 0.6, tie_y + 1.4)
    for index in range(int((pmos_right + 2.6) / 0.5)):
        for dy in (0.25, 0.75):
            square(top, "cont", -2.8 + index * 0.5, tie_y + dy, 0.16)
    drawing.via_stack(-2.5, tie_y + 0.5, 1, 4)
    drawing.m4.append(("vdd", -2.5, tie_y + 0.5))

    # trim array, then the core array over it
    trim_base = tie_y + 1.4 + 4.0
    trim_drains = {net: (net, "vss") for net in TRIM_NETS}
    trim_top, trim_right = drawing.array(trim_placement(), TRIM_ROWS, TRIM_COLUMNS, trim_drains, trim_base,
                                         TRIM_NETS, TRIM_NETS)
    core_nets = {name: (by_name[name][2][0], by_name[name][2][2]) for name in CORE_GROUPS}
    core_top, _ = drawing.array(core_placement(), CORE_ROWS, CORE_COLUMNS, core_nets, trim_top + 2.0,
                                ["vgn", "nr", "vgp"], CORE_GROUPS)

    # trunks beyond the rows, from the arrays down to the channel
    right = max(nmos_right, pmos_right, trim_right) + 3.0
    landings = []
    for index, (net, stacks) in enumerate(drawing.trunks.items()):
        trunk_x = right + index * 1.2
        for x, y, lowest in stacks:
            layer = "metal1" if lowest == 1 else "metal2"
            box(top, layer, x - 0.15, y - 0.15, trunk_x + 0.15, y + 0.15)
            drawing.via_stack(trunk_x, y, lowest, 4)
        highest = max(y for _, y, _ in stacks)
        box(top, "metal4", trunk_x - 0.18, bus_y[net] - 0.15, trunk_x + 0.18, highest + 0.15)
        landings.append((net, trunk_x))
    edge_right = right + len(drawing.trunks) * 1.2 + 1.0

    # risers to the buses
    spans = {net: [] for net in nets}
    for net, x, y in drawing.m2:
        box(top, "metal2", x - RISER / 2, y - 0.15, x + RISER / 2, bus_y[net] + 0.15)
        square(top, "via2", x, bus_y[net], 0.19)
        spans[net].append(x)
    for net, x, y in drawing.m4:
        box(top, "metal4", x - RISER / 2, bus_y[net] - 0.15, x + RISER / 2, y + 0.15)
        square(top, "via3", x, bus_y[net], 0.19)
        spans[net].append(x)
    for net, x in landings:
        square(top, "via3", x, bus_y[net], 0.19)
        spans[net].append(x)

    edge_left = -5.0
    for net in nets:
        if not spans[net]:
            raise ValueError(f"net {net} has no connection to its bus")
        start = edge_left if net in PORTS else min(spans[net]) - 0.3
        box(top, "metal3", start, bus_y[net] - 0.15, max(spans[net]) + 0.3, bus_y[net] + 0.15)
        if net in PORTS:
            label(top, "metal3", net, edge_left + 0.2, bus_y[net])
    box(top, "boundary", edge_left, rail_y - 2.0, edge_right, core_top + 1.0)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/bias_ref.gds")
    args = parser.parse_args()
    draw(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
