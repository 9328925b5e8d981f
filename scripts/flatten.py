# ------------------------------------------------------------------------------
# flatten.py -- flat copy of a layout for extraction
# ------------------------------------------------------------------------------

# Texts below the top cell are dropped first: the kit's devices label their
# terminals (D, G, S, B), and flat copies of those names would join nets.
# In the top cell only a text on a pin shape of its metal (datatype 2) stays.
# Magic makes every text of a flat GDS a port once the devices' texts are
# gone, so a net name such as a pass-gate label would otherwise become a pin.

import sys

import klayout.db as db

PIN_DATATYPE = 2


def drop_loose_texts(layout, top):
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        texts = [shape for shape in top.shapes(layer).each() if shape.is_text()]
        if not texts:
            continue
        pin_layer = layout.find_layer(info.layer, PIN_DATATYPE)
        pins = db.Region() if pin_layer is None else db.Region(top.shapes(pin_layer))
        for shape in texts:
            spot = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            if pins.interacting(db.Region(spot)).is_empty():
                top.shapes(layer).erase(shape)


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
    drop_loose_texts(layout, top)
    top.flatten(True)
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
