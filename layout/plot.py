#!/usr/bin/env python3
"""A small PNG of a drawn cell, rendered by KLayout with the kit's layer colours (make layout).

Usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png [WIDTH HEIGHT]   ($PYTHON_EXE has the klayout module)
The picture is 1600 x 260 pixels unless WIDTH and HEIGHT are given (a long cell such as ota takes the default).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (1600, 260)
if not os.environ.get("PDK_ROOT"):
    sys.exit("plot.py: PDK_ROOT is not set: it names the folder that holds the kit ihp-sg13g2")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(lyp):
    sys.exit(f"plot.py: the kit's layer colours are not at $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {png}")
