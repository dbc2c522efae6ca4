"""Writes a small PNG of each drawn block from build/layout/NAME.gds into doc/pictures/, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

for name in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build/layout" / f"{name}.gds"))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/pictures" / f"{name}_layout.png"), 640, 360)
    print(f"doc/pictures/{name}_layout.png")
