# ============================================================================
# plot.py - picture of the drawn column slice
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, fill colour, name
LAYERS = [
    ((64, 20), 0xb8d8b0, "nwell"),
    ((65, 20), 0x2e9e3e, "diff"),
    ((65, 44), 0x7a5c2e, "tap"),
    ((66, 20), 0xd0302a, "poly"),
    ((67, 20), 0x9a6ad8, "li1"),
    ((68, 20), 0x3a6fd8, "met1"),
    ((69, 20), 0xd89a2a, "met2"),
    ((70, 20), 0x30b8b8, "met3"),
    ((66, 44), 0x202020, "licon"),
    ((68, 44), 0x505050, "via"),
]

# The column is drawn upright. The picture turns it so that cell 0 sits on
# the left and the periphery on the right.
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
turn = db.Trans(db.Trans.R90)
for index in layout.layer_indexes():
    top.shapes(index).transform(turn)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
handle = view.show_layout(layout, False)
view.max_hier()
view.clear_layers()
for (number, datatype), colour, name in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if name in ("nwell",) else 5
    node.width = 1
    view.insert_layer(view.end_layers(), node)

box = top.dbbox().enlarged(0.5, 0.5)
width = 1800
height = int(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 2, 0, box, False)
