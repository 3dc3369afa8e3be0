# Flat copy of a drawn block

import sys

import klayout.db as db


# Drop the generated cells' own labels
# Only the top cell's labels name nets, as the extraction expects.
def drop_generated_labels(layout):
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                shapes = cell.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    return top


if __name__ == "__main__":

    # Read the arguments
    if len(sys.argv) != 3:
        sys.exit("usage: flatten.py LAYOUT.gds FLAT.gds")
    source, target = sys.argv[1:]

    # Flatten and write
    # Magic then sees each resistor's poly, implants and EXTBlock in one cell.
    layout = db.Layout()
    layout.read(source)
    top = drop_generated_labels(layout)
    top.flatten(True)
    layout.write(target)
    print(f"flatten: wrote {target} with the top cell {top.name}")
