"""Render the drawn front end to doc/front_end_layout.png"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from floorplan import BLOCKS  # noqa: E402

GDS = ROOT / "build" / "gds"
PICTURE = ROOT / "doc" / "front_end_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# P-side drivers as drawn, N-side drivers mirrored about the axis
DRIVERS = {"xbootsp": ("boot_drv", False), "xbootdp": ("boot_drv", False), "xbootmp": ("boot_drv_dummy", False),
           "xbootmn": ("boot_drv_dummy", True), "xbootdn": ("boot_drv", True), "xbootsn": ("boot_drv", True)}


def read(layout, name):
    """Copy one cell's GDS into layout and return the copy."""
    path = GDS / f"{name}.gds"
    if not path.exists():
        sys.exit(f"layout_png: {path} is missing, build it with make build")
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(top, cell, corner, mirrored):
    """Put a cell's outline at the floorplan's lower left corner."""
    box = cell.dbbox()
    if mirrored:
        transform = db.DTrans(db.DTrans.M90, corner[0] + box.right, corner[1] - box.bottom)
    else:
        transform = db.DTrans(corner[0] - box.left, corner[1] - box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def main():
    # assemble the sampler and its drivers as the floorplan places them
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("front_end_view")
    cells = {name: read(layout, name) for name in ("sampler", "boot_drv", "boot_drv_dummy")}
    place(top, cells["sampler"], BLOCKS["sampler"][:2], False)
    for instance, (name, mirrored) in DRIVERS.items():
        place(top, cells[name], BLOCKS[instance][:2], mirrored)

    # render it with the kit's layer colours
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell_by_name("front_end_view"), index)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 900, 300)
    print(f"layout_png: wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", from the GDS files in build/gds").parse_args()
    main()
