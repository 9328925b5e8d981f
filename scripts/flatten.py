# ------------------------------------------------------------------------------
# flatten.py -- flat copy of a layout for extraction
# ------------------------------------------------------------------------------

# Texts below the top cell are dropped first: the kit's devices label their
# terminals (D, G, S, B), and flat copies of those names would join nets.

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flatten.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    top.flatten(True)
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
