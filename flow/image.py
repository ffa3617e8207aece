import os
import sys

import klayout.lay as lay

# ROUTED TOP
# Usage: image.py GDS LYP PNG. Cells are drawn to their full depth, so the lanes show their
# own wiring.
gds, layer_properties, png = sys.argv[1:4]
for path in (gds, layer_properties):
    if not os.path.isfile(path):
        sys.exit(f"image: {path} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 400)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"image: {png} was not written")
