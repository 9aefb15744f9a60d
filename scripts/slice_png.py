# ==============================================================================
# slice_png.py  picture of the column slice for the design notes
# ==============================================================================
# klayout -zz -rd gds=build/gds/lcm_colslice.gds -rd png=doc/slice_layout.png
#         -r scripts/slice_png.py

import os
import sys

import pya

# GDS layer, datatype, colour
LAYERS = [
    ("NWell", 31, 0, 0x268c6b),
    ("Activ", 1, 0, 0x00d000),
    ("pSD", 14, 0, 0xc08000),
    ("GatPoly", 5, 0, 0xd00000),
    ("Cont", 6, 0, 0x00ffff),
    ("Metal1", 8, 0, 0x3030ff),
    ("Via1", 19, 0, 0xff00ff),
    ("Metal2", 10, 0, 0xc0c0c0),
    ("Via2", 29, 0, 0xffff00),
    ("Metal3", 30, 0, 0xff8000),
]

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("slice_png.py: give -rd gds=... and -rd png=...")
if not os.path.isfile(gds):
    sys.exit(f"slice_png.py: no layout at {gds}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# The slice is tall and narrow, so the picture is too.
box = view.active_cellview().cell.dbbox()
height = 1800
width = max(200, int(height * box.width() / box.height()) + 20)
view.save_image(png, width, height)
