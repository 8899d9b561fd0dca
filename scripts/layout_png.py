#!/usr/bin/env python3
# ============================================================================
# layout_png.py                      Layout picture from the GDS
# ============================================================================
"""Draw a GDS with the kit's layer colours into a small PNG.

Run by `make layout-png` with the kit's KLayout Python ($PYTHON_EXE); the
committed picture doc/figures/rovsig_integ1_layout.png is its output.
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.getsize(gds):
        print(f"layout_png: {gds} is empty", file=sys.stderr)
        return 1
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                         "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 800, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
