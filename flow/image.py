import os
import sys

import klayout.db as db
import klayout.lay as lay

# ROUTED TOP
# Usage: image.py GDS PNG. Writes the whole die to PNG and the middle of the die, with the
# strip between the rows of lanes, to PNG with -detail before its suffix. The kit's layer table
# fills every cell's boundary over its wires, so the layers are chosen here: the cells show by
# their M1 and M2, and the wires by each metal from M3 up.
gds, png = sys.argv[1:3]
if not os.path.isfile(gds):
    sys.exit(f"image: {gds} is missing")

LAYERS = [
    (19, "#c8c8c8"),  # M1
    (20, "#9aa7b8"),  # M2
    (30, "#4f81bd"),  # M3
    (40, "#2ca02c"),  # M4
    (50, "#ff7f0e"),  # M5
    (60, "#d62728"),  # M6
    (70, "#9467bd"),  # M7
]
OUTLINE = 235

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for number, colour in LAYERS + [(OUTLINE, "#000000")]:
    layer = lay.LayerPropertiesNode()
    layer.source = f"{number}/0@{index + 1}"
    layer.fill_color = layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 1 if number == OUTLINE else 0
    view.insert_layer(view.end_layers(), layer)
view.max_hier()

# WHOLE DIE AND MIDDLE
view.zoom_fit()
view.save_image(png, 2000, 620)
die = view.active_cellview().layout().top_cell().dbbox()
middle = die.center()
view.zoom_box(db.DBox(middle.x - 40, middle.y - 28, middle.x + 40, middle.y + 28))
detail = f"{os.path.splitext(png)[0]}-detail.png"
view.save_image(detail, 1200, 840)
for path in (png, detail):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        sys.exit(f"image: {path} was not written")
