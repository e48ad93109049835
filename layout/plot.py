#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours (KLayout's Python module).
Usage: plot.py IN.gds OUT.png"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# implants, markers and boundaries hide the devices at this scale
HIDDEN = {"nsdm", "psdm", "npc", "lvtn", "urpm", "rpm", "prBoundary"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(str(LYP))
    view.max_hier()
    for layer in view.each_layer():
        name = layer.source_name or layer.name
        if any(name.startswith(hidden) for hidden in HIDDEN) or "label" in name or "pin" in name:
            layer.visible = False
    view.zoom_fit()
    view.save_image(sys.argv[2], 640, 664)
    print(f"{sys.argv[2]} from {sys.argv[1]}")


if __name__ == "__main__":
    main()
