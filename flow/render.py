# Routed logic picture

import os
import sys

import klayout.db as db
import klayout.lay as lay


# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]

# Pick the layers and colours
# From below to above, then the marks of the five copies.
layers = [
    ((8, 0), 0x3355ff, "Metal1"),
    ((10, 0), 0xaa44cc, "Metal2"),
    ((30, 0), 0x00aa66, "Metal3"),
    ((50, 0), 0xff8800, "Metal4"),
    ((67, 0), 0xcc2222, "Metal5"),
    ((126, 0), 0x888888, "TopMetal1"),
    ((1000, 0), 0x000000, "Copies"),
]

# Load the layout
print(f"render: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.set_config("default-text-size", "12")
view.set_config("apply-text-trans", "true")
index = view.load_layout(source, False)
view.max_hier()

# Find the copies of the slice block
# The flow places them from left to right, slice_0 first.
layout = view.cellview(index).layout()
top = view.cellview(index).cell
copies = sorted(
    (instance.dbbox() for instance in top.each_inst() if instance.cell.name == "edemix_slice_logic"),
    key=lambda box: box.left,
)
if len(copies) != 5:
    sys.exit(f"render: {source} holds {len(copies)} copies of edemix_slice_logic, not 5")
print(f"render: five copies of edemix_slice_logic, {copies[0].width():.2f} um by {copies[0].height():.2f} um")

# Frame and name each copy
# The marks live on a scratch layer of the view, never in the GDS.
marks = layout.layer(1000, 0)
for number, box in enumerate(copies):
    top.shapes(marks).insert(db.DPath([box.p1, db.DPoint(box.left, box.top), box.p2,
                                       db.DPoint(box.right, box.bottom), box.p1], 1.5))
    top.shapes(marks).insert(db.DText(f"slice_{number}", db.DTrans(db.DVector(box.left + 4, box.top - 16)), 12.0, 0))

# Show the chosen layers
view.clear_layers()
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if name in ("TopMetal1", "Copies") else 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Write a small picture
view.save_image_with_options(picture, 1400, 420, 0, 0, 0, db.DBox(), False)
print(f"render: wrote {picture}, {os.path.getsize(picture)} bytes")
