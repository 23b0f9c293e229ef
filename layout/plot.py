#!/usr/bin/env python3
"""gt_core layout picture: doc/gt_core_layout.png from build/layout/gt_core.gds.

Run with KLayout's Python ($PYTHON_EXE): make layout-plot. Layers as the kit's KLayout
properties draw them; the picture is a committed plot of the datasheet, made again by this script.
usage: plot.py GDS PNG
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.exists(gds) or not os.path.exists(lyp):
        print(f"plot.py: missing {gds if not os.path.exists(gds) else lyp}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 640)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else (print(__doc__), 1)[1])
