"""Draws the ota from the kit's PCells: the input pair as a common-centroid quad in its own well, the bias mirror's
units in one interdigitated row, the mirror load and second stage below them, and the Miller capacitor and nulling
resistor beside the second stage."""

import argparse
import re
from pathlib import Path

import gdstk

from layout.kit import LAYERS, box, kit_cells, label, square

SCHEMATIC = "circuit/ota.spice"
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "half"]

# slots left to right, one finger each unless the device is drawn whole; "dummy:xm1" is a finger of xm1's size
# with every terminal on its group's net
PMOS_GROUPS = [
    ("tail", ["dummy:xm1", "xm1", "xm2", "xm2", "xm1", "dummy:xm1"]),
    ("vdd", ["dummy:xm7", "xm7", "xmb", "xm7", "xmbh", "xm7", "xmt", "xm7", "xmbh", "xm7", "xmb", "xmcp",
             "dummy:xm7", "xmsh", "xmhp"]),
]
NMOS_GROUPS = [
    ("vss", ["dummy:xm3", "xm3", "xm4", "dummy:xm4"]),
    ("vss", ["xmhn", "xmcb", "xmxb", "xm6", "xm6c"]),
]
WHOLE = {"xm6", "xm6c"}
PAIR = ("xm1", "xm2")
LOAD = ("xm3", "xm4")

# metal3 tracks of each band, bottom to top; in the middle band the pmos gates' nets lie above the nmos gates'
BANDS = {
    "above": ["halfb", "n1", "d1", "vbc", "out", "sh", "ib", "tail", "vdd"],
    "middle": ["vbc", "n1", "d1", "half", "halfb", "inp", "inn", "ib"],
    "below": ["nz", "n1", "d1", "halfb", "x", "vbc", "out", "s6", "vss"],
}

SLOT_GAP = 0.7
NMOS_GROUP_GAP = 1.5
WELL_GAP = 4.6
WELL_MARGIN = 0.6
TAP_OVERHANG = 1.2
TAP_SPACE = 0.6
TRACK_PITCH = 1.0
BAND_SPACE = 0.9
LINK_PITCH = 0.8
METAL2 = (0.1, 0.21)
METAL4 = (0.13, 0.21)


def value(text):
    """A SPICE size in um."""
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def schematic(path=SCHEMATIC):
    """{name: (nets, model, parameters)} for every device of the ota."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if "=" in word) - 1
        parameters = dict(word.split("=") for word in words[model + 1:])
        devices[words[0]] = (words[1:model], words[model], parameters)
    return devices


def transistors(devices):
    """{name: (kind, drain, gate, source, finger width, length, fingers)}."""
    found = {}
    for name, (nets, model, parameters) in devices.items():
        match = re.fullmatch(r"sg13_lv_([np]mos)", model)
        if match:
            fingers = int(parameters.get("ng", 1))
            found[name] = (match.group(1), *nets[:3], value(parameters["w"]) / fingers, value(parameters["l"]),
                           fingers)
    return found


def slot_device(slot):
    return slot.split(":")[-1]


def check_groups(pmos_groups, nmos_groups, devices):
    """Refuses a placement that drops a finger or breaks the matching of the pair, the load or the bias row."""
    fets = transistors(devices)
    placed = {}
    for kind, groups in (("pmos", pmos_groups), ("nmos", nmos_groups)):
        for _, slots in groups:
            for slot in slots:
                name = slot_device(slot)
                if name not in fets:
                    raise ValueError(f"{name} is not a transistor of the schematic")
                if fets[name][0] != kind:
                    raise ValueError(f"{name} is no {kind}")
                if not slot.startswith("dummy:"):
                    placed[name] = placed.get(name, 0) + 1
    for name, (_, _, _, _, _, _, fingers) in fets.items():
        expected = 1 if name in WHOLE else fingers
        if placed.get(name, 0) != expected:
            raise ValueError(f"{name} has {placed.get(name, 0)} slots, its schematic needs {expected}")

    def group_of(names, groups):
        held = [slots for _, slots in groups if any(slot_device(s) in names and ":" not in s for s in slots)]
        if len(held) != 1:
            raise ValueError(f"{', '.join(names)} are not in one group")
        return held[0]

    for names, groups in ((PAIR, pmos_groups), (LOAD, nmos_groups)):
        slots = group_of(names, groups)
        if not (slots[0].startswith("dummy:") and slots[-1].startswith("dummy:")):
            raise ValueError(f"{', '.join(names)} need a dummy at each end")
        centroids = [sum(i for i, s in enumerate(slots) if s == name) / placed[name] for name in names]
        if names == PAIR and centroids[0] != centroids[1]:
            raise ValueError(f"the pair's centroids differ: {centroids}")
        if names == LOAD and abs(centroids[0] - centroids[1]) != 1:
            raise ValueError("the load's devices are not side by side")

    units = [name for name, fet in fets.items() if fet[0] == "pmos" and fet[2] == "ib"]
    group_of(units, pmos_groups)


def terminals(cell):
    """The active's extent, the x of each source or drain strip and the x range of each gate, left to right."""
    def boxes(layer):
        return sorted({tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
                       for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]})

    active = max(boxes("activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = [round((b[0] + b[2]) / 2, 3) for b in boxes("metal1")]
    gates = [(b[0], b[2]) for b in boxes("gatpoly")]
    return active, strips, gates


def check_verticals(segments, layer, half_width_space):
    """Refuses two vertical runs of different nets that come closer than the layer's spacing."""
    half, space = half_width_space
    ordered = sorted(segments, key=lambda s: s[1])
    for index, (net, x, y0, y1) in enumerate(ordered):
        for other, ox, oy0, oy1 in ordered[index + 1:]:
            if ox - x >= 2 * half + space:
                break
            if other != net and oy0 < y1 + space and y0 < oy1 + space:
                raise ValueError(f"{layer}: {net} at x={x:.3f} and {other} at x={ox:.3f} collide")


def draw(out, pmos_groups=PMOS_GROUPS, nmos_groups=NMOS_GROUPS):
    devices = schematic()
    check_groups(pmos_groups, nmos_groups, devices)
    fets = transistors(devices)

    def cell_key(name):
        kind, _, _, _, width, length, fingers = fets[name]
        fingers = fingers if name in WHOLE else 1
        return f"{kind}_{width:g}_{length:g}_{fingers}", (kind, {"w": f"{width * fingers:g}u", "l": f"{length:g}u",
                                                                  "ng": str(fingers)})

    sizes = dict(cell_key(slot_device(s)) for _, slots in pmos_groups + nmos_groups for s in slots)
    rz_nets, _, rz = devices["xrz"]
    cc_nets, _, cc = devices["xcc"]
    sizes["rz"] = ("rppd", {"w": rz["w"], "l": rz["l"], "b": rz["b"]})
    sizes["cc"] = ("cmim", {"w": cc["w"], "l": cc["l"]})
    library = gdstk.Library("ota")
    kit = kit_cells(library, sizes)
    top = library.new_cell("ota")
    geometry = {key: terminals(kit[key]) for key in sizes if key not in ("rz", "cc")}

    risers = []  # (net, x, y, band): metal2 from y to the net's track in the band
    taps = []  # (kind, net, x0, x1, y)

    def place(groups, y, gap, flip):
        """Places the slots of each group from x = 0 and returns their extents."""
        extents = []
        x = 0.0
        for net, slots in groups:
            start = x
            for slot in slots:
                name = slot_device(slot)
                key = cell_key(name)[0]
                (ax0, ay0, ax1, ay1), strips, gates = geometry[key]
                origin = round(x - ax0, 3)
                top.add(gdstk.Reference(kit[key], (origin, y)))
                _, drain, gate, source, *_ = fets[name]
                dummy = slot.startswith("dummy:")

                # source and drain strips via metal2 to the band on their side, gates to the middle band
                pad_y = y + (ay0 + 0.145 if flip else ay1 - 0.145)
                for index, strip in enumerate(strips):
                    strip_net = net if dummy else (source, drain)[index % 2]
                    outward = sorted((pad_y + (0.145 if flip else -0.145), pad_y + (-0.3 if flip else 0.3)))
                    box(top, "metal1", origin + strip - 0.105, outward[0], origin + strip + 0.105, outward[1])
                    square(top, "via1", origin + strip, pad_y, 0.19)
                    risers.append((strip_net, origin + strip, pad_y, "below" if flip else "above"))
                for gx0, gx1 in gates:
                    middle = origin + (gx0 + gx1) / 2
                    head = max(gx1 - gx0, 0.3) / 2
                    sign = 1 if flip else -1
                    edge = y + (ay1 if flip else ay0)
                    head_y0, head_y1 = sorted((edge + sign * 0.18, edge + sign * 0.55))
                    contact_y = edge + sign * 0.39
                    box(top, "gatpoly", middle - head, head_y0, middle + head, head_y1)
                    square(top, "cont", middle, contact_y, 0.16)
                    square(top, "metal1", middle, contact_y, 0.3)
                    if dummy:
                        # the dummy's gate joins its left strip in metal1
                        jumper = sorted((contact_y + sign * 0.15, edge - sign * 0.3))
                        box(top, "metal1", origin + strips[0] - 0.08, jumper[0], middle + 0.15, jumper[1])
                    else:
                        square(top, "via1", middle, contact_y, 0.19)
                        risers.append((gate, middle, contact_y, "middle"))
                x = round(x + ax1 - ax0 + SLOT_GAP, 3)
            extents.append((net, start, x - SLOT_GAP))
            x = round(x - SLOT_GAP + gap, 3)
        return extents

    # rows from the bottom: resistor, lower band, substrate tie, nmos, middle band, pmos, well ties, upper band
    below = {net: 2.0 + index * TRACK_PITCH for index, net in enumerate(BANDS["below"])}
    tie_y = max(below.values()) + 1.0
    nmos_y = tie_y + 1.0 + TAP_SPACE
    nmos = place(nmos_groups, nmos_y, NMOS_GROUP_GAP, True)
    nmos_top = nmos_y + max(fets[slot_device(s)][4] for _, slots in nmos_groups for s in slots) + 0.55
    middle = {net: round(nmos_top + BAND_SPACE + index * TRACK_PITCH, 3) for index, net in enumerate(BANDS["middle"])}
    pmos_y = round(max(middle.values()) + BAND_SPACE + 0.55, 3)
    pmos = place(pmos_groups, pmos_y, WELL_GAP, False)
    taps.append(("ptap1", "vss", nmos[0][1] - TAP_OVERHANG, nmos[-1][2] + 0.3, tie_y))
    for (net, x0, x1), (_, slots) in zip(pmos, pmos_groups):
        height = max(fets[slot_device(s)][4] for s in slots)
        taps.append(("ntap1", net, x0 - TAP_OVERHANG, x1 + 0.3, pmos_y + height + TAP_SPACE))
    above_y = max(tap[4] for tap in taps) + 1.0 + 1.0
    above = {net: round(above_y + index * TRACK_PITCH, 3) for index, net in enumerate(BANDS["above"])}
    tracks = {"below": below, "middle": middle, "above": above}

    # well and substrate ties, each tied through metal2 at its left end
    tie_sizes = {f"tap{index}": (kind, {"w": f"{x1 - x0:.2f}u", "l": "1u"})
                 for index, (kind, _, x0, x1, _) in enumerate(taps)}
    tie_cells = kit_cells(library, tie_sizes)
    for index, (kind, net, x0, x1, y) in enumerate(taps):
        top.add(gdstk.Reference(tie_cells[f"tap{index}"], (x0, y)))
        square(top, "via1", x0 + 0.5, y + 0.5, 0.19)
        risers.append((net, x0 + 0.5, y + 0.5, "above" if kind == "ntap1" else "below"))
    for (net, x0, x1), tap in zip(pmos, taps[1:]):
        height = tap[4] + 1.0 - pmos_y
        box(top, "nwell", tap[2] - WELL_MARGIN, pmos_y - WELL_MARGIN, tap[3] + WELL_MARGIN,
            pmos_y + height + WELL_MARGIN)

    # miller capacitor beside the second stage; the bottom plate (out) leaves on a metal5 tab past the rim,
    # because Via4 must keep 0.81 um from the MIM (MIM.i), and the top plate (nz) by TopMetal2 to a stack
    drops = []  # (net, x, y): metal4 from y to the net's lower track
    cap_x = round(max(x1 for _, _, x1 in nmos + pmos) + 3.0, 3)
    cap_y = round(max(below.values()) + 1.5, 3)
    top.add(gdstk.Reference(kit["cc"], (cap_x, cap_y)))
    top_net, bottom_net = cc_nets
    tab_x = cap_x + 2.0
    box(top, "metal5", tab_x - 0.5, cap_y - 1.9, tab_x + 0.5, cap_y - 0.5)
    square(top, "via4", tab_x, cap_y - 1.4, 0.19)
    drops.append((bottom_net, tab_x, cap_y - 1.4))
    stack_x, stack_y = cap_x + 6.0, cap_y - 3.0
    square(top, "topvia2", stack_x, cap_y + 1.5, 0.9)
    box(top, "topmetal2", stack_x - 1.0, stack_y - 0.95, stack_x + 1.0, cap_y + 2.45)
    for layer, side in (("topvia2", 0.9), ("topmetal1", 1.9), ("topvia1", 0.42), ("metal5", 0.62), ("via4", 0.19)):
        square(top, layer, stack_x, stack_y, side)
    drops.append((top_net, stack_x, stack_y))

    # metal4 links between the bands of a net, at the left
    bands_of = {}
    for net, _, _, band in risers:
        bands_of.setdefault(net, set()).add(band)
    for net, _, _ in drops:
        bands_of.setdefault(net, set()).add("below")
    linked = sorted(net for net, bands in bands_of.items() if len(bands) > 1)
    link_x = {net: -2.5 - index * LINK_PITCH for index, net in enumerate(linked)}
    edge_x = min(link_x.values()) - 1.5

    # nulling resistor along the bottom, turned to run in x
    resistor_left = edge_x + 1.0
    origin_x = resistor_left + 160.28
    top.add(gdstk.Reference(kit["rz"], (origin_x, -0.25), rotation=3.141592653589793 / 2))
    for net, x in ((rz_nets[0], resistor_left), (rz_nets[1], origin_x + 0.28)):
        square(top, "via1", x, 0.0, 0.19)
        risers.append((net, x, 0.0, "below"))

    # metal2 risers and metal4 drops and links onto the metal3 tracks
    spans = {}
    metal2, metal4 = [], []
    for net, x, y, band in risers:
        if net not in tracks[band]:
            raise ValueError(f"{net} has no track in the {band} band")
        track = tracks[band][net]
        box(top, "metal2", x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
        square(top, "via2", x, track, 0.19)
        spans.setdefault((band, net), []).append(x)
        metal2.append((net, x, min(y, track) - 0.145, max(y, track) + 0.145))
    for net, x, y in drops:
        track = below[net]
        box(top, "metal4", x - 0.13, min(y, track) - 0.145, x + 0.13, max(y, track) + 0.145)
        square(top, "via3", x, track, 0.19)
        spans.setdefault(("below", net), []).append(x)
        metal4.append((net, x, min(y, track) - 0.145, max(y, track) + 0.145))
    for net, x in link_x.items():
        ys = [tracks[band][net] for band in bands_of[net]]
        box(top, "metal4", x - 0.13, min(ys) - 0.145, x + 0.13, max(ys) + 0.145)
        for band in bands_of[net]:
            square(top, "via3", x, tracks[band][net], 0.19)
            spans[(band, net)].append(x)
        metal4.append((net, x, min(ys) - 0.145, max(ys) + 0.145))
    check_verticals(metal2, "Metal2", METAL2)
    check_verticals(metal4, "Metal4", METAL4)

    # tracks, each port labelled once at the left edge
    labelled = set()
    for band in ("above", "middle", "below"):
        for net, y in tracks[band].items():
            if (band, net) not in spans:
                raise ValueError(f"the {band} band's {net} track joins nothing")
            left = min(spans[(band, net)]) - 0.3
            if net in PORTS and net not in labelled:
                left = edge_x
                label(top, "metal3", net, edge_x + 0.2, y)
                labelled.add(net)
            box(top, "metal3", left, y - 0.2, max(spans[(band, net)]) + 0.3, y + 0.2)
    if labelled != set(PORTS):
        raise ValueError(f"ports without a track: {sorted(set(PORTS) - labelled)}")

    (x0, y0), (x1, y1) = top.bounding_box()
    box(top, "boundary", edge_x, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/ota.gds")
    args = parser.parse_args()
    draw(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
