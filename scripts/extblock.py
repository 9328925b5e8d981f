# ------------------------------------------------------------------------------
# extblock.py -- add EXTBlock over the drawn rppd resistors
# ------------------------------------------------------------------------------

# Magic's GDS output for this kit leaves out EXTBlock (111/0) on rppd, which
# the kit's DRC deck and extraction need to see a resistor. Every cell holding
# PolyRes (128/0) gets EXTBlock over its body (PolyRes) and heads (GatPoly,
# 5/0), grown by the 0.18 um enclosure of rule Rppd.d.

import sys

import klayout.db as db

ENCLOSURE_UM = 0.18


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: extblock.py IN.gds OUT.gds [TOP_NAME]")
    layout = db.Layout()
    layout.read(sys.argv[1])
    if len(sys.argv) == 4:
        layout.top_cell().name = sys.argv[3]
    polyres = layout.find_layer(128, 0)
    gatpoly = layout.find_layer(5, 0)
    extblock = layout.layer(111, 0)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    count = 0
    if polyres is not None and gatpoly is not None:
        for cell in layout.each_cell():
            if cell.shapes(polyres).is_empty():
                continue
            body = (db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))).merged()
            cell.shapes(extblock).insert(body.sized(grow))
            count += 1

    layout.write(sys.argv[2])
    print(f"extblock: {count} resistor cells marked")


if __name__ == "__main__":
    main()
