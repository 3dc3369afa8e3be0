# Block layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

from flatten import drop_generated_labels


# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]
table = os.path.splitext(source)[0] + "_marks.txt"

# Pick the layers and colours
# From below to above, then the port texts and the marks.
layers = [
    ((31, 0), 0xeeeeaa, "NWell"),
    ((1, 0), 0x00cc66, "Activ"),
    ((14, 0), 0xccaa00, "pSD"),
    ((5, 0), 0xdd2222, "GatPoly"),
    ((28, 0), 0x888888, "SalBlock"),
    ((8, 0), 0x3355ff, "Metal1"),
    ((10, 0), 0xaa44cc, "Metal2"),
    ((30, 0), 0xff8800, "Metal3"),
    ((50, 0), 0x229999, "Metal4"),
    ((8, 25), 0x000000, "Metal1 text"),
    ((10, 25), 0x000000, "Metal2 text"),
    ((30, 25), 0x000000, "Metal3 text"),
    ((50, 25), 0x000000, "Metal4 text"),
    ((1000, 0), 0x000000, "Marks"),
]
hollow = ("Metal2", "Metal3", "Metal4")

# Read the marks
# Each line ends in the mark and its place, after the script's own columns.
marks = []
with open(table) as file:
    for line in file:
        if line.strip() and not line.startswith("#"):
            fields = line.split()
            marks.append((fields[-3], float(fields[-2]), float(fields[-1])))
if not marks:
    sys.exit(f"render: no marks in {table}")
print(f"render: {len(marks)} marks in {table}")

# Load the layout
print(f"render: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.set_config("default-text-size", "2.5")
view.set_config("apply-text-trans", "true")
layout = db.Layout()
layout.read(source)
top = drop_generated_labels(layout)

# Put the marks on the picture
# The marks live on a scratch layer of the picture's copy, never in the GDS.
scratch = layout.layer(1000, 0)
for name, x, y in marks:
    top.shapes(scratch).insert(db.DText(name, db.DTrans(db.DVector(x, y)), 3.0, 0))
index = view.show_layout(layout, False)
view.max_hier()

# Show the chosen layers
# The upper metals are drawn hollow, so the devices under them stay visible.
view.clear_layers()
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if name in hollow else 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Write a small picture
view.save_image_with_options(picture, 1200, 800, 0, 0, 0, db.DBox(), False)
print(f"render: wrote {picture}, {os.path.getsize(picture)} bytes")
