"""Measures on a drawn GDS the rules that the kit's KLayout deck leaves out: MIM.i, LU.b and wide-metal spacing."""

import argparse
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT, MIM, VIA4 = (1, 0), (14, 0), (31, 0), (6, 0), (36, 0), (66, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# name, layer, width that makes a line wide, parallel run, space needed
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
MIM_VIA4 = 0.81
LATCH_UP = 20.0


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
        top = layout.top_cell()
    except (RuntimeError, OSError) as error:
        raise Unreadable(f"{path}: {error}") from error
    if top is None:
        raise Unreadable(f"{path}: no top cell")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, value):
    return value * layout.dbu


def nearest(pairs, layout):
    """The smallest distance among edge pairs, in um, or None."""
    distances = [microns(layout, pair.distance()) for pair in pairs.each()]
    return min(distances) if distances else None


def mim_via4(layout, top):
    """Via4 inside a MIM or closer than 0.81 um to one."""
    mim, via = region(layout, top, MIM), region(layout, top, VIA4)
    limit = int(round(MIM_VIA4 / layout.dbu))
    inside = via.interacting(mim)
    close = via.separation_check(mim, limit, False, db.Region.Euclidian)
    if via.is_empty() or mim.is_empty():
        return 0, "no Via4 or no MIM"
    if inside.count():
        return inside.count() + close.count(), "Via4 on a MIM"
    window = limit + int(round(2.0 / layout.dbu))
    worst = nearest(via.separation_check(mim, window, False, db.Region.Euclidian), layout)
    return close.count(), f"nearest {worst:.3f} um" if worst is not None else f"none within {window * layout.dbu:g} um"


def latch_up(layout, top):
    """Parts of N+ active outside an n-well farther than 20 um from a substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, top, CONT)
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if n_plus.is_empty():
        return 0, "no N+ active outside a well"
    if ties.is_empty():
        return n_plus.count(), "no substrate tie"
    reach = int(round(LATCH_UP / layout.dbu))
    far = n_plus - ties.sized(reach, reach, 2)
    worst = 0
    tie_polygons = list(ties.each())
    for polygon in n_plus.each():
        for point in polygon.each_point_hull():
            worst = max(worst, min(_distance(tie, point) for tie in tie_polygons))
    return far.count(), f"farthest {microns(layout, worst):.3f} um"


def _distance(polygon, point):
    if polygon.inside(point):
        return 0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


def wide_spacing(layout, top, layer, width, run, space):
    """Spaces under the bound beside the parts of a metal wider than width, over a parallel run above run."""
    metal = region(layout, top, METALS[layer])
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, "no line that wide"
    limit = int(round(space / layout.dbu))
    projection = int(round(run / layout.dbu)) + 1

    # unshielded, because the wide part lies on its own line and would otherwise hide every neighbour
    def check(distance):
        return metal.separation_check(wide, distance, False, db.Region.Projection, None, projection, None, False)

    window = limit + int(round(2.0 / layout.dbu))
    worst = nearest(check(window), layout)
    return check(limit).count(), f"nearest {worst:.3f} um" if worst is not None else f"none within {window * layout.dbu:g} um"


def measure(path):
    layout, top = load(path)
    results = [("MIM.i", f"Via4 at least {MIM_VIA4} um from a MIM", *mim_via4(layout, top)),
               ("LU.b", f"N+ active outside a well within {LATCH_UP:g} um of a substrate tie", *latch_up(layout, top))]
    for name, layer, width, run, space in WIDE_SPACING:
        count, worst = wide_spacing(layout, top, layer, width, run, space)
        results.append((name, f"{layer} {space} um beside lines wider than {width:g} um over a run above {run:g} um",
                        count, worst))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    failed = False
    for path in args.gds:
        try:
            results = measure(path)
        except Unreadable as error:
            print(f"FAIL  {error}")
            failed = True
            continue
        print(path)
        for name, rule, count, figure in results:
            print(f"{'FAIL' if count else 'pass'}  {name:7s} {count:4d}  {figure:26s} {rule}")
            failed |= bool(count)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
