"""Render the sampler's GDS to doc/sampler_layout.png"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sampler.gds"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not GDS.exists():
    sys.exit(f"layout_png: {GDS} is missing, build it with make build")
view = lay.LayoutView()
view.load_layout(str(GDS))
if LAYERS.exists():
    view.load_layer_props(str(LAYERS))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "sampler_layout.png"), 800, 340)
print("layout_png: wrote doc/sampler_layout.png")
