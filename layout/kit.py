"""The kit's PCells and plain shapes for the layout scripts."""

import os
import sys
import tempfile
from pathlib import Path

import gdstk

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0), "boundary": (189, 4),
}
TEXT = 25


def kit_cells(library, sizes):
    """Generates the kit's PCells one at a time in KLayout and reads them into the gdstk library."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(root))
    sys.path += [str(root / "python"), str(root / "python/pycell4klayout-api/source/python")]
    import klayout.db as db

    cells = {}
    with tempfile.TemporaryDirectory() as folder:
        # the kit's library writes its preprocessed modules under a fixed name in the temporary folder and removes
        # them, so two scripts that load it at once (make -j, or two fault copies) would race for one file
        shared, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library
        finally:
            tempfile.tempdir = shared
        for key, (device, parameters) in sizes.items():
            layout = db.Layout()
            layout.technology_name = "sg13g2"
            cell = layout.create_cell(device, "SG13_dev", parameters)
            cell.name = key
            path = Path(folder) / f"{key}.gds"
            layout.write(str(path))
            for read in gdstk.read_gds(str(path)).cells:
                if read.name == key:
                    library.add(read)
                    cells[key] = read
    return cells


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=TEXT))
