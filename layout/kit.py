"""Kit set-up and drawing primitives"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# Give the kit's PCell library a temporary folder of its own. It writes and removes files of fixed
# names there, so two drawings that start at once would remove each other's.
tempfile.tempdir = tempfile.mkdtemp(prefix="kit-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Map drawing layers and labels to GDS layers and datatypes
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL_TYPE = 25


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def place(cell, name, x, y, **params):
    """Instantiate one kit PCell at (x, y)."""
    layout = cell.layout()
    variant = layout.create_cell(name, "SG13_dev", params)

    # Stop on a PCell that failed, because KLayout only logs the error and places an empty cell
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"{Path(sys.argv[0]).name}: the kit's PCell {name} gave no layout for {params}")
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
    return variant


def label(cell, text, layer, x, y):
    number = LAYERS[layer][0]
    cell.shapes(cell.layout().layer(number, LABEL_TYPE)).insert(db.DText(text, db.DTrans(x, y)))


def tap_ring(cell, outline, width):
    """Four ptap1 sides inside outline (x1, y1, x2, y2), with Metal1 over the corners."""
    x1, y1, x2, y2 = outline

    # Leave a gap at the corners, because abutted ptap1 cells put their contacts 0.16 um apart (Cnt.b is 0.18 um)
    gap = 0.4
    place(cell, "ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    place(cell, "ptap1", x1, y2 - width, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    side = y2 - y1 - 2 * (width + gap)
    for x in (x1, x2 - width):
        place(cell, "ptap1", x, y1 + width + gap, w=f"{width}u", l=f"{side:.3f}u")
        box(cell, "Metal1", x + 0.08, y1 + 0.03, x + width - 0.08, y2 - 0.03)
