# Renders a GDS to a small PNG with the kit's layer colours, for the datasheet.
# KLayout's renderer has no Tcl binding, so this one script is Python.
# usage: python3 layout_png.py GDS PNG [WIDTH HEIGHT]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (800, 500)
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
