"""Draws the sc_lowpass macro from its four drawn blocks: sc_core on top, the OTAs below the side of sc_core where
its virtual grounds leave, clkgen below the gate row, bias_ref to the right, the agnd decoupling capacitor between
the OTAs and bias_ref, and the vdd and vss ring on TopMetal1 and TopMetal2."""

import argparse
import math
from pathlib import Path

import gdstk

from layout.kit import box, kit_cells, label, square
from sclp.held import subcircuit

BLOCKS = ["sc_core", "ota", "bias_ref", "clkgen"]
TOP = Path(__file__).resolve().parent.parent / "circuit/sc_lowpass.spice"
ANALOG = {"vin", "vout", "agnd"}
SUPPLIES = {"vdd", "vss"}
# a pin's label lies at most this far inside the outline
PIN_DEPTH = 0.5

# placements in sc_core's own frame; the OTAs turn their pin edge up to the channel, clkgen and bias_ref are
# transposed so that clkgen's outputs face the gate row and bias_ref's pins face down
OTA_Y = -50.0
OTA_X = {"xota1": 57.3, "xota2": 114.5}
CLKGEN_AT = (2.0, -184.17)
BIAS_AT = (211.5, -195.0)
DECOUPLE_AT = (167.0, -83.0)
DECOUPLE_SIDE = 36.46

# ota pins along its top edge once turned, from its origin
OTA_PINS = {"vss": 10.0, "half": 19.05, "inp": 21.05, "inn": 22.05, "out": 41.1, "ib": 43.1, "vdd": 45.1}
OTA_PIN_Y = OTA_Y + 7.7

# sc_core's channel buses, gate-row clock buses and rails
BUS_Y = {"u1": -18.4, "vg1": -22.0, "vg2": -25.6, "vout": -28.0, "vin": -31.6, "agnd": -32.8,
         "p1b": -35.8, "p2b": -37.0, "p1eb": -38.2, "p2eb": -39.4,
         "p1": -48.5, "p2": -49.7, "p1e": -50.9, "p2e": -52.1}
BUS_LEFT = {"vout": 7.85, "vin": -0.15, "agnd": -4.3}
BUS_RIGHT = {"p2": 36.89, "p2b": 36.89}
CORE_VSS = (-14.5, -16.0)
CORE_VDD = (-1.0, -40.6)

# clkgen pins along its edges once transposed, from its origin
CLKGEN_OUTPUTS = {"p2eb": 24.05, "p2e": 24.65, "p2b": 25.25, "p2": 25.85, "p1eb": 26.45, "p1e": 27.05,
                  "p1b": 27.65, "p1": 28.25}
CLKGEN_INPUTS = {"clk": 22.85, "en": 23.45}
CLKGEN_RAILS = {"vss": 4.25, "vdd": 32.95}
CLKGEN_TOP, CLKGEN_BOTTOM = 127.17, -1.0

# bias_ref pins along its bottom edge once transposed, from its origin
BIAS_PINS = {"vdd": 36.5, "vss": 37.2, "en": 37.9, "trim0": 38.6, "trim1": 39.3, "trim2": 40.0, "trim3": 40.7,
             "ib1": 41.4, "ib2": 42.1}
BIAS_BOTTOM = -5.0

# agnd strips between OTA1's vg1 and u1 columns and the array's top5 taps beside them, up to the channel's
# agnd track above vg1
SHIELD_OFFSETS = {"inn": 0.775, "out": -0.79}
SHIELD_TOP = {"inn": -20.8, "out": -19.0}
AGND_TRACK_Y = -20.8

# the band between the channel and the OTAs: metal3 tracks, with vss strips on both sides of each bias line,
# and the metal5 supply straps from ring side to ring side
BAND = {"vss_a": -35.0, "ib1": -36.0, "vss_b": -37.0, "ib2": -38.0, "vss_c": -39.0, "half": -41.0}
STRAP_Y = {"vdd": -36.5, "vss": -40.5}
STRAP_WIDTH = 1.4

# columns beside clkgen and between the decoupling capacitor and bias_ref
COLUMN_X = {"p2": 44.0, "p2b": 46.0, "half": 52.0, "vss": 204.5, "ib1": 206.0, "ib2": 207.5}
BIAS_RUN_Y = {"ib1": -202.5, "ib2": -203.5}
EN_Y = -206.5

RING_GAP, RING_WIDTH, RING_SPACE = 3.0, 4.0, 3.0
EDGE = 1.0
WIRE = {"metal1": 0.4, "metal3": 0.4, "metal4": 0.26, "metal5": 0.4}
STRIP = 0.3
# a wire's end reaches 0.05 um past a 0.19 um cut (the endcap enclosure of Via3 and Via4)
CUT_END = 0.145


def reach(layer, width=None):
    """How far a wire's end reaches past its end point."""
    return max((width or WIRE[layer]) / 2, CUT_END)


def run(cell, layer, x0, y0, x1, y1, width=None):
    """A straight horizontal or vertical wire between two points, its ends covering a cut on either."""
    half = (width or WIRE[layer]) / 2
    end = reach(layer, width)
    if x0 == x1:
        box(cell, layer, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)
    else:
        box(cell, layer, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)


STACK = [("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3"), ("metal4", "via4"), ("metal5", "topvia1"),
         ("topmetal1", "topvia2"), ("topmetal2", None)]
PAD = {"metal1": 0.4, "metal2": 0.4, "metal3": 0.4, "metal4": 0.4, "metal5": 0.62, "topmetal1": 1.9,
       "topmetal2": 2.0}
CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}


def stack(cell, x, y, bottom, top):
    """Pads and one cut between every pair of metals from bottom to top."""
    names = [metal for metal, _ in STACK]
    for metal, cut in STACK[names.index(bottom):names.index(top) + 1]:
        square(cell, metal, x, y, PAD[metal])
        if metal != top:
            square(cell, cut, x, y, CUT[cut])


def blocks(library):
    """The drawn blocks, their kit cells renamed per block so that two blocks' PCells never share a name, and
    their port labels dropped, because the macro's own nets join them."""
    found = {}
    for block in BLOCKS:
        read = gdstk.read_gds(f"build/layout/{block}.gds")
        tops = read.top_level()
        if len(tops) != 1 or tops[0].name != block:
            raise ValueError(f"build/layout/{block}.gds holds {[cell.name for cell in tops]}, not {block} alone")
        for cell in read.cells:
            if cell is not tops[0]:
                cell.name = f"{block}_{cell.name}"
            cell.remove(*cell.labels)
            library.add(cell)
        found[block] = tops[0]
    return found


def check_pins(cell, edge, ports):
    """Every port labelled once, each signal pin at the outline's edge, the analog pins on one side and the
    logic pins on another."""
    found = {}
    for text in cell.labels:
        found.setdefault(text.text, []).append(text.origin)
    if sorted(found) != sorted(ports):
        raise ValueError(f"labels {sorted(found)} do not match the ports {sorted(ports)}")
    twice = sorted(name for name, places in found.items() if len(places) > 1)
    if twice:
        raise ValueError(f"ports labelled more than once: {twice}")
    left, bottom, right, upper = edge
    sides = {}
    for name, [(x, y)] in found.items():
        if name in SUPPLIES:
            continue
        near = [side for side, depth in (("left", x - left), ("bottom", y - bottom), ("right", right - x),
                                         ("top", upper - y)) if 0 <= depth <= PIN_DEPTH]
        if len(near) != 1:
            raise ValueError(f"pin {name} at ({x:g}, {y:g}) is not at one edge of the outline")
        sides[name] = near[0]
    analog = {side for name, side in sides.items() if name in ANALOG}
    logic = {side for name, side in sides.items() if name not in ANALOG}
    if len(analog) != 1 or len(logic) != 1 or analog == logic:
        raise ValueError(f"analog pins on {sorted(analog)} and logic pins on {sorted(logic)}, not one side each")


def draw(out):
    library = gdstk.Library("sc_lowpass_lib", unit=1e-6, precision=1e-9)
    found = blocks(library)
    kit = kit_cells(library, {"decouple": ("cmim", {"w": f"{DECOUPLE_SIDE}u", "l": f"{DECOUPLE_SIDE}u"})})
    top = library.new_cell("sc_lowpass")

    top.add(gdstk.Reference(found["sc_core"], (0, 0)))
    for x in OTA_X.values():
        top.add(gdstk.Reference(found["ota"], (x, OTA_Y), rotation=-math.pi / 2))
    top.add(gdstk.Reference(found["clkgen"], CLKGEN_AT, rotation=math.pi / 2, x_reflection=True))
    top.add(gdstk.Reference(found["bias_ref"], BIAS_AT, rotation=math.pi / 2, x_reflection=True))
    top.add(gdstk.Reference(kit["decouple"], DECOUPLE_AT))
    (left, bottom), (right, upper) = top.bounding_box()
    bottom = EN_Y - STRIP / 2

    # ring: vss inside vdd, vertical sides on TopMetal1, horizontal ones on TopMetal2, joined at the corners
    ring = {}
    for index, net in enumerate(["vss", "vdd"]):
        offset = RING_GAP + RING_WIDTH / 2 + index * (RING_WIDTH + RING_SPACE)
        x0, x1, y0, y1 = left - offset, right + offset, bottom - offset, upper + offset
        ring[net] = (x0, x1, y0, y1)
        for x in (x0, x1):
            run(top, "topmetal1", x, y0, x, y1, RING_WIDTH)
        for y in (y0, y1):
            run(top, "topmetal2", x0, y, x1, y, RING_WIDTH)
        for x in (x0, x1):
            for y in (y0, y1):
                for dx in (-1.0, 1.0):
                    for dy in (-1.0, 1.0):
                        square(top, "topvia2", x + dx, y + dy, CUT["topvia2"])
        label(top, "topmetal1", net, x0, (y0 + y1) / 2)
    x0, x1, y0, y1 = ring["vdd"]
    edge = (x0 - RING_WIDTH / 2 - EDGE, y0 - RING_WIDTH / 2 - EDGE, x1 + RING_WIDTH / 2 + EDGE,
            y1 + RING_WIDTH / 2 + EDGE)
    box(top, "boundary", *edge)

    # supply straps across the band, each ended on its own ring's TopMetal1 sides
    for net, y in STRAP_Y.items():
        x0, x1 = ring[net][:2]
        run(top, "metal5", x0, y, x1, y, STRAP_WIDTH)
        for x in (x0, x1):
            square(top, "topvia1", x, y, CUT["topvia1"])

    # sc_core: vss to the ring's left side, vdd rail up to its strap
    x, y = CORE_VSS
    run(top, "metal3", x, y, ring["vss"][0], y)
    stack(top, ring["vss"][0], y, "metal3", "topmetal1")
    x, y = CORE_VDD
    column = x - 1.5
    run(top, "metal1", x, y, column, y)
    stack(top, column, y, "metal1", "metal4")
    run(top, "metal4", column, y, column, STRAP_Y["vdd"])
    square(top, "via4", column, STRAP_Y["vdd"], CUT["via4"])

    # OTAs: each pin up from its strip end to a channel bus, a band track or a strap
    for name, x in OTA_X.items():
        targets = {"inp": ("agnd", "bus"), "vss": ("vss", "strap"), "vdd": ("vdd", "strap"), "half": ("half", "band"),
                   "inn": ("vg1" if name == "xota1" else "vg2", "bus"),
                   "out": ("u1" if name == "xota1" else "vout", "bus"),
                   "ib": ("ib1" if name == "xota1" else "ib2", "band")}
        for pin, (net, kind) in targets.items():
            pin_x = x + OTA_PINS[pin]
            target = {"bus": BUS_Y, "band": BAND, "strap": STRAP_Y}[kind][net]
            square(top, "via3", pin_x, OTA_PIN_Y, CUT["via3"])
            run(top, "metal4", pin_x, OTA_PIN_Y, pin_x, target)
            square(top, "via4" if kind == "strap" else "via3", pin_x, target, CUT["via3"])

    for pin, offset in SHIELD_OFFSETS.items():
        x = OTA_X["xota1"] + OTA_PINS[pin] + offset
        run(top, "metal4", x, BUS_Y["agnd"], x, SHIELD_TOP[pin])
        for y in (BUS_Y["agnd"], AGND_TRACK_Y):
            square(top, "via3", x, y, CUT["via3"])

    # band tracks from the OTA pins to the columns
    ota1, ota2 = OTA_X["xota1"], OTA_X["xota2"]
    run(top, "metal3", ota1 + OTA_PINS["ib"], BAND["ib1"], COLUMN_X["ib1"], BAND["ib1"])
    run(top, "metal3", ota2 + OTA_PINS["ib"], BAND["ib2"], COLUMN_X["ib2"], BAND["ib2"])
    for shield in ("vss_a", "vss_b", "vss_c"):
        run(top, "metal3", ota1 + OTA_PINS["ib"] - 0.8, BAND[shield], COLUMN_X["vss"], BAND[shield])
        square(top, "via3", COLUMN_X["vss"], BAND[shield], CUT["via3"])
    run(top, "metal3", COLUMN_X["half"], BAND["half"], ota2 + OTA_PINS["half"], BAND["half"])

    # decoupling capacitor: its top plate (agnd) by TopMetal2 to a stack above it and a wide run to the agnd bus,
    # its bottom plate (vss) joined to the vss strap in Metal5
    cap_x, cap_y = DECOUPLE_AT
    cap_top = cap_y + DECOUPLE_SIDE
    stack_x, stack_y = cap_x + 3.0, cap_top + 3.0
    square(top, "topvia2", stack_x, cap_top - 1.5, CUT["topvia2"])
    box(top, "topmetal2", stack_x - 1.0, cap_top - 2.45, stack_x + 1.0, stack_y + 0.95)
    stack(top, stack_x, stack_y, "metal4", "topmetal2")
    run(top, "metal4", stack_x, stack_y, stack_x, BUS_Y["agnd"], 1.0)
    square(top, "via3", stack_x, BUS_Y["agnd"], CUT["via3"])
    box(top, "metal5", cap_x + DECOUPLE_SIDE - 6.0, cap_top, cap_x + DECOUPLE_SIDE - 2.0, STRAP_Y["vss"])

    # clkgen: each phase up to its gate-row bus, p2 and p2b on to the bottom edge, the rails down to the ring
    clock_x, clock_y = CLKGEN_AT
    for net, offset in CLKGEN_OUTPUTS.items():
        x, y = clock_x + offset, clock_y + CLKGEN_TOP - 0.3
        square(top, "via3", x, y, CUT["via3"])
        run(top, "metal4", x, y, x, BUS_Y[net])
        square(top, "via3", x, BUS_Y[net], CUT["via3"])
    for net in ("p2", "p2b"):
        run(top, "metal3", BUS_RIGHT[net], BUS_Y[net], COLUMN_X[net], BUS_Y[net])
        square(top, "via3", COLUMN_X[net], BUS_Y[net], CUT["via3"])
        run(top, "metal4", COLUMN_X[net], BUS_Y[net], COLUMN_X[net], edge[1] + reach("metal4"))
    for net, offset in CLKGEN_RAILS.items():
        x, y = clock_x + offset, ring[net][2]
        run(top, "metal1", x, clock_y + CLKGEN_BOTTOM, x, y)
        stack(top, x, y, "metal1", "topmetal2")
    for net, offset in CLKGEN_INPUTS.items():
        x = clock_x + offset
        run(top, "metal3", x, clock_y + CLKGEN_BOTTOM + 0.5, x, edge[1] + reach("metal3", STRIP), STRIP)

    # half from the bottom edge to its band track
    run(top, "metal4", COLUMN_X["half"], edge[1] + reach("metal4"), COLUMN_X["half"], BAND["half"])
    square(top, "via3", COLUMN_X["half"], BAND["half"], CUT["via3"])

    # bias_ref: en along the bottom from clkgen's, trims to the edge, the supplies down to the ring, and the
    # bias lines along the bottom to their columns beside the vss column
    bias_x, bias_y = BIAS_AT
    pin_y = bias_y + BIAS_BOTTOM
    en_x = clock_x + CLKGEN_INPUTS["en"]
    run(top, "metal3", en_x, EN_Y, bias_x + BIAS_PINS["en"], EN_Y, STRIP)
    run(top, "metal3", bias_x + BIAS_PINS["en"], pin_y + 0.5, bias_x + BIAS_PINS["en"], EN_Y, STRIP)
    for pin in ("trim0", "trim1", "trim2", "trim3"):
        x = bias_x + BIAS_PINS[pin]
        run(top, "metal3", x, pin_y + 0.5, x, edge[1] + reach("metal3", STRIP), STRIP)
    for net in ("vdd", "vss"):
        x = bias_x + BIAS_PINS[net]
        square(top, "via3", x, pin_y + 0.3, CUT["via3"])
        run(top, "metal4", x, pin_y + 0.3, x, ring[net][2])
        stack(top, x, ring[net][2], "metal4", "topmetal2")
    for net in ("ib1", "ib2"):
        x, y = bias_x + BIAS_PINS[net], BIAS_RUN_Y[net]
        square(top, "via3", x, pin_y + 0.3, CUT["via3"])
        run(top, "metal4", x, pin_y + 0.3, x, y)
        square(top, "via4", x, y, CUT["via4"])
        run(top, "metal5", x, y, COLUMN_X[net], y)
        square(top, "via4", COLUMN_X[net], y, CUT["via4"])
        run(top, "metal4", COLUMN_X[net], y, COLUMN_X[net], BAND[net])
        square(top, "via3", COLUMN_X[net], BAND[net], CUT["via3"])
    x = COLUMN_X["vss"]
    run(top, "metal4", x, BAND["vss_a"], x, ring["vss"][2])
    square(top, "via4", x, STRAP_Y["vss"], CUT["via4"])
    stack(top, x, ring["vss"][2], "metal4", "topmetal2")

    # analog pins on the left edge
    for net, x in BUS_LEFT.items():
        run(top, "metal3", edge[0] + reach("metal3"), BUS_Y[net], x, BUS_Y[net])

    # pin labels at the edges
    for net in BUS_LEFT:
        label(top, "metal3", net, edge[0] + 0.3, BUS_Y[net])
    for net, x in (("clk", clock_x + CLKGEN_INPUTS["clk"]), ("en", en_x)):
        label(top, "metal3", net, x, edge[1] + 0.3)
    for pin in ("trim0", "trim1", "trim2", "trim3"):
        label(top, "metal3", pin, bias_x + BIAS_PINS[pin], edge[1] + 0.3)
    for net in ("p2", "p2b", "half"):
        label(top, "metal4", net, COLUMN_X[net], edge[1] + 0.3)

    check_pins(top, edge, subcircuit(TOP.read_text(), "sc_lowpass")[0])

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/sc_lowpass.gds")
    args = parser.parse_args()
    draw(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
