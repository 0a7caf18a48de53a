"""Draws clkgen: the clock generator's transistors in an nmos row and a pmos row around a channel of net tracks,
and its four delay capacitors below the substrate tie."""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from layout.kit import LAYERS, box, kit_cells, label, square

# columns from left to right, an nmos and a pmos each, by schematic name without the xm_ prefix
COLUMNS = [
    ("ckn", "ckp"), ("enn", "enp"), ("xna", "xpa"), ("xnb", "xpb"), ("xbn", "xbp"),
    ("1gna", "1gpa"), ("1gnb", "1gpb"), ("1an", "1ap"), ("1dn", "1dp"), ("1rn", "1rp"), ("1sn", "1sp"),
    ("1un", "1up"), ("1ebn", "1ebp"), ("1en", "1ep"), ("1fn", "1fp"), ("1gn", "1gp"), ("1vn", "1vp"),
    ("1bn", "1bp"), ("1pn", "1pp"),
    ("2gna", "2gpa"), ("2gnb", "2gpb"), ("2an", "2ap"), ("2dn", "2dp"), ("2rn", "2rp"), ("2sn", "2sp"),
    ("2un", "2up"), ("2ebn", "2ebp"), ("2en", "2ep"), ("2fn", "2fp"), ("2gn", "2gp"), ("2vn", "2vp"),
    ("2bn", "2bp"), ("2pn", "2pp"),
]

OUTPUTS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb"]
INPUTS = ["clk", "en"]
DELAY_NETS = ["d1", "f1", "d2", "f2"]
RAILS = {"nmos": "vss", "pmos": "vdd"}

GAP = 0.6
PAD_OFFSET = 0.5
PAD_CLEAR = 0.35
TRACK_PITCH, TRACK_WIDTH = 0.6, 0.3
METAL2_SPACE = 0.21
RISER = 0.2

# rows from the bottom: capacitors with their tops at 0, their plate stacks, the vss rail and tie, the nmos row
STACK_Y, TAB_Y = 2.8, 1.3
VSS_RAIL = (4.0, 4.5)
NMOS_Y = 5.5
CAP_SPACE = 4.0
EDGE = 1.0


@dataclass
class Footprint:
    """Where a kit transistor's strips, active and gate lie, in its own coordinates."""
    left: float
    right: float
    activ: tuple
    gate: tuple

    @classmethod
    def of(cls, cell):
        def boxes(layer):
            return [polygon.bounding_box() for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == LAYERS[layer]]
        strips = sorted(boxes("metal1"), key=lambda found: found[0][0])
        activ, gate = boxes("activ"), boxes("gatpoly")
        return cls(left=(strips[0][0][0] + strips[0][1][0]) / 2,
                   right=(strips[-1][0][0] + strips[-1][1][0]) / 2,
                   activ=(min(b[0][0] for b in activ), min(b[0][1] for b in activ),
                          max(b[1][0] for b in activ), max(b[1][1] for b in activ)),
                   gate=(min(b[0][0] for b in gate), max(b[1][0] for b in gate)))


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def key(self):
        return f"{self.kind}_{self.width:g}_{self.length:g}"


def read_schematic(path="circuit/clkgen.spice"):
    """Transistors by name without the xm_ prefix, and capacitors as (name, top, bottom, side)."""
    devices, capacitors = {}, []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"xm_(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u"
                         r"\s+ng=1\b", line)
        if found:
            name, drain, gate, source, kind, width, length = found.groups()
            devices[name] = Device(name, kind, drain, gate, source, float(width), float(length))
            continue
        found = re.match(r"xc_(\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if found:
            name, plate, bottom, width, length = found.groups()
            if width != length:
                raise ValueError(f"capacitor {name} is not square")
            capacitors.append((name, plate, bottom, float(width)))
    return devices, capacitors


class Drawing:
    """Shapes on the top cell, with the Metal2 and Metal4 runs kept by net so that shorts can be refused."""

    def __init__(self, cell):
        self.cell = cell
        self.runs = []

    def run(self, layer, net, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        self.runs.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def check(self):
        for index, (layer, net, *first) in enumerate(self.runs):
            for other_layer, other_net, *second in self.runs[index + 1:]:
                if layer != other_layer:
                    continue
                apart = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
                if apart < METAL2_SPACE and (net != other_net or apart > 0):
                    raise ValueError(f"{layer} of {net} and {other_net} are {apart:.3f} um apart near "
                                     f"({first[0]:.2f}, {first[1]:.2f})")


def extent(footprint):
    """The device's span in x from its origin, with its gate contact left of the source strip."""
    pad = footprint.left - PAD_OFFSET
    return min(footprint.activ[0] - 0.31, pad - 0.2), footprint.activ[2] + 0.31


def place_columns(devices, footprints, columns=COLUMNS):
    """Origin x of each device, columns abutted at GAP."""
    origins = {}
    right = 0.0
    for column in columns:
        spans = {name: extent(footprints[devices[name].key]) for name in column}
        left = min(span[0] for span in spans.values())
        x = right + GAP - left
        for name in spans:
            origins[name] = x
        right = x + max(span[1] for span in spans.values())
    return origins, right


def draw_device(drawing, device, cell, footprint, x, y, rail_y, risers):
    """Places one transistor, takes its rail strip to the rail and each other terminal onto a Metal2 riser."""
    top = drawing.cell
    top.add(gdstk.Reference(cell, (x, y)))
    activ = footprint.activ
    upward = device.kind == "nmos"
    middle = y + (activ[1] + activ[3]) / 2

    for strip, net in ((footprint.left, device.source), (footprint.right, device.drain)):
        strip_x = x + strip
        if net == RAILS[device.kind]:
            if upward:
                box(top, "metal1", strip_x - 0.08, rail_y - 0.01, strip_x + 0.08, y + activ[1] + 0.05)
            else:
                box(top, "metal1", strip_x - 0.08, y + activ[3] - 0.05, strip_x + 0.08, rail_y + 0.01)
            continue
        if net in RAILS.values():
            raise ValueError(f"{device.name}: {net} on a {device.kind}")
        box(top, "metal1", strip_x - 0.145, middle - 0.18, strip_x + 0.145, middle + 0.18)
        square(top, "via1", strip_x, middle, 0.19)
        risers.append((net, strip_x, middle))

    # gate contact beside the device, on the channel side, reached by a poly bar
    pad_x = x + footprint.left - PAD_OFFSET
    if upward:
        pad_y = y + activ[3] + PAD_CLEAR
        box(top, "gatpoly", x + footprint.gate[0], y + activ[3], x + footprint.gate[1], pad_y + 0.2)
    else:
        pad_y = y + activ[1] - PAD_CLEAR
        box(top, "gatpoly", x + footprint.gate[0], pad_y - 0.2, x + footprint.gate[1], y + activ[1])
    box(top, "gatpoly", min(pad_x - 0.2, x + footprint.gate[0]), pad_y - 0.2,
        max(pad_x + 0.2, x + footprint.gate[1]), pad_y + 0.2)
    square(top, "cont", pad_x, pad_y, 0.16)
    box(top, "metal1", pad_x - 0.15, pad_y - 0.2, pad_x + 0.15, pad_y + 0.2)
    square(top, "via1", pad_x, pad_y, 0.19)
    risers.append((device.gate, pad_x, pad_y))


def track_order(nets):
    """Channel tracks from the bottom: the delay nodes, the inner nets, the inputs, then the outputs with p1 on top."""
    # Name order puts each nor2 output (x, n1, n2) below the middle node of its pull-up, so the two drain risers
    # that share a column stop short of each other
    inner = [net for net in nets if net not in DELAY_NETS + INPUTS + OUTPUTS]
    order = [net for net in DELAY_NETS if net in nets] + inner + INPUTS + list(reversed(OUTPUTS))
    missing = set(nets) - set(order)
    if missing:
        raise ValueError(f"nets with no track: {sorted(missing)}")
    return order


def draw(out, columns=COLUMNS, schematic="circuit/clkgen.spice"):
    devices, capacitors = read_schematic(schematic)
    placed = [name for column in columns for name in column]
    if sorted(placed) != sorted(devices):
        raise ValueError(f"columns and schematic differ: {sorted(set(placed) ^ set(devices))}")

    library = gdstk.Library("clkgen")
    sizes = {device.key: (device.kind, {"w": f"{device.width:g}u", "l": f"{device.length:g}u"})
             for device in devices.values()}
    sizes |= {f"cmim_{side:g}": ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}) for _, _, _, side in capacitors}
    kit = kit_cells(library, sizes)
    footprints = {key: Footprint.of(kit[key]) for key in sizes if not key.startswith("cmim")}
    top = library.new_cell("clkgen")
    drawing = Drawing(top)
    origins, row_right = place_columns(devices, footprints, columns)

    nets = sorted({net for device in devices.values() for net in (device.drain, device.gate, device.source)}
                  - set(RAILS.values()))
    order = track_order(nets)
    nmos_top = NMOS_Y + max(device.width for device in devices.values() if device.kind == "nmos")
    track_y = {net: nmos_top + PAD_CLEAR + 1.0 + index * TRACK_PITCH for index, net in enumerate(order)}
    pmos_y = track_y[order[-1]] + 1.4
    pmos_top = pmos_y + max(device.width for device in devices.values() if device.kind == "pmos")
    vdd_rail = (pmos_top + 0.8, pmos_top + 1.8)

    # transistors
    risers = []
    for name, device in devices.items():
        footprint = footprints[device.key]
        y, rail_y = (NMOS_Y, VSS_RAIL[1]) if device.kind == "nmos" else (pmos_y, vdd_rail[0])
        draw_device(drawing, device, kit[device.key], footprint, origins[name], y, rail_y, risers)
    spans = {net: [] for net in nets}
    for net, x, y in risers:
        bus = track_y[net]
        drawing.run("metal2", net, x - RISER / 2, min(y, bus) - 0.145, x + RISER / 2, max(y, bus) + 0.145)
        # risers of one net that overlap share one Via2
        if any(abs(x - other) < RISER for other in spans[net]):
            continue
        square(top, "via2", x, bus, 0.19)
        spans[net].append(x)

    # delay capacitors under the columns of their nets, tops at y 0
    cap_right = -CAP_SPACE
    for name, plate, bottom, side in capacitors:
        if bottom != "vss":
            raise ValueError(f"capacitor {name} has its bottom plate on {bottom}")
        wanted = sum(spans[plate]) / len(spans[plate]) - side / 2
        cap_x = round(max(wanted, cap_right + CAP_SPACE), 1)
        cap_right = cap_x + side
        top.add(gdstk.Reference(kit[f"cmim_{side:g}"], (cap_x, -side)))
        middle = cap_x + side / 2

        # top plate up through TopMetal2 to a stack clear of the MIM, then Metal4 to its track
        box(top, "topmetal2", middle - 1.0, -2.5, middle + 1.0, STACK_Y + 1.0)
        square(top, "topvia2", middle, -1.5, 0.9)
        for layer, size in (("topvia2", 0.9), ("topmetal1", 1.9), ("topvia1", 0.42), ("metal5", 0.62),
                            ("via4", 0.19)):
            square(top, layer, middle, STACK_Y, size)
        drawing.run("metal4", plate, middle - 0.13, STACK_Y - 0.145, middle + 0.13, track_y[plate] + 0.145)
        square(top, "via3", middle, track_y[plate], 0.19)
        spans[plate].append(middle)

        # Via4 keeps 0.81 um from the MIM, so the bottom plate reaches vss through a tab past its rim (MIM.i)
        tab_x = cap_x + 2.0
        box(top, "metal5", tab_x - 0.3, 0.3, tab_x + 0.3, TAB_Y + 0.3)
        for layer, size in (("via4", 0.19), ("metal4", 0.4), ("via3", 0.19), ("metal3", 0.4), ("via2", 0.19),
                            ("metal2", 0.4), ("via1", 0.19)):
            square(top, layer, tab_x, TAB_Y, size)
        box(top, "metal1", tab_x - 0.2, TAB_Y - 0.2, tab_x + 0.2, VSS_RAIL[0] + 0.01)

    # outline, rails and ties
    left = -EDGE
    right = max(row_right, cap_right) + EDGE
    box(top, "metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    box(top, "activ", left + 0.2, VSS_RAIL[0], right - 0.2, VSS_RAIL[1])
    box(top, "psd", left + 0.1, VSS_RAIL[0] - 0.1, right - 0.1, VSS_RAIL[1] + 0.1)
    box(top, "metal1", left, vdd_rail[0], right, vdd_rail[1])
    box(top, "activ", left + 0.3, vdd_rail[0], right - 0.3, vdd_rail[1])
    box(top, "nwell", left, pmos_y - 0.9, right, vdd_rail[1] + 0.3)
    x = left + 0.55
    while x < right - 0.55:
        square(top, "cont", x, sum(VSS_RAIL) / 2, 0.16)
        for y in (vdd_rail[0] + 0.3, vdd_rail[1] - 0.3):
            square(top, "cont", x, y, 0.16)
        x += 0.5
    label(top, "metal1", "vss", left + 0.1, sum(VSS_RAIL) / 2)
    label(top, "metal1", "vdd", left + 0.1, sum(vdd_rail) / 2)

    # channel tracks; inputs reach the left edge, outputs the right edge
    for net in order:
        y = track_y[net]
        x0, x1 = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        if net in INPUTS:
            x0 = left
            label(top, "metal3", net, left + 0.1, y)
        if net in OUTPUTS:
            x1 = right
            label(top, "metal3", net, right - 0.1, y)
        box(top, "metal3", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
    drawing.check()

    bottom = -max(side for _, _, _, side in capacitors) - EDGE
    box(top, "boundary", left, bottom, right, vdd_rail[1] + EDGE)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/clkgen.gds")
    args = parser.parse_args()
    draw(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
