# Load layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay


# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: render_load.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]
table = os.path.splitext(source)[0] + "_segments.txt"

# Pick the layers and colours
# From below to above, then the port texts and the segment names.
layers = [
    ((1, 0), 0x00cc66, "Activ"),
    ((14, 0), 0xccaa00, "pSD"),
    ((5, 0), 0xdd2222, "GatPoly"),
    ((28, 0), 0x888888, "SalBlock"),
    ((8, 0), 0x3355ff, "Metal1"),
    ((10, 0), 0xaa44cc, "Metal2"),
    ((10, 25), 0x000000, "Metal2 text"),
    ((8, 25), 0x000000, "Metal1 text"),
    ((1000, 0), 0x000000, "Segments"),
]

# Read the segment placement
segments = []
with open(table) as file:
    for line in file:
        if line.strip() and not line.startswith("#"):
            position, name, x, y = line.split()
            segments.append((name, float(x), float(y)))
if not segments:
    sys.exit(f"render: no segments in {table}")
print(f"render: {len(segments)} segments in {table}")

# Load the layout
print(f"render: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.set_config("default-text-size", "0.5")
view.set_config("apply-text-trans", "true")
index = view.load_layout(source, False)
view.max_hier()

# Name each segment
# The names live on a scratch layer of the view, never in the GDS.
layout = view.cellview(index).layout()
marks = layout.layer(1000, 0)
top = view.cellview(index).cell
for name, x, y in segments:
    top.shapes(marks).insert(db.DText(name, db.DTrans(db.DVector(x, y)), 0.6, 0))

# Show the chosen layers
# Metal2 is drawn hollow, so the segments under the tracks stay visible.
view.clear_layers()
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if name == "Metal2" else 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Write a small picture
view.save_image_with_options(picture, 1000, 360, 0, 0, 0, db.DBox(), False)
print(f"render: wrote {picture}, {os.path.getsize(picture)} bytes")
