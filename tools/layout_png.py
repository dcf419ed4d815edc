#!/usr/bin/env python3
# ============================================================================
# layout_png.py    Picture of the drawn DDTA for the documents
# ============================================================================
"""Usage: layout_png.py [GDS] [OUT.png]

Needs the klayout Python module ($PYTHON_EXE has it). Defaults:
build/layout/ramuf_ddta.gds and doc/layout.png.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH, HEIGHT = 900, 800

# Layers drawn, lowest first; the rest are hidden so the picture stays legible.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (86, 20)}


def main() -> int:
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ramuf_ddta.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "layout.png"
    if not gds.is_file():
        sys.exit(f"layout_png: no layout at {gds}; run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), WIDTH, HEIGHT)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
