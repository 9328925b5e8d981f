# ------------------------------------------------------------------------------
# rules.py -- latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------

# Measures two groups of the kit's rules on a GDS file: LU.b (every part of an
# N+ area outside an NWell within 20 um of a substrate tie) and the spacing of
# wide metal over a parallel run. Prints one line per violation with its layer,
# rule and place in um, and exits 1 on any violation and 2 on an input that
# cannot be read.
#
# Layer numbers are those of the kit's KLayout layer definitions
# (ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_SIDES = 64

# name, layers, wider than (um), space (um), parallel run above (um)
SPACING_RULES = [
    ("M1 wide",    ["Metal1"],                                0.30, 0.22,  1.0),
    ("M2-M5 wide", ["Metal2", "Metal3", "Metal4", "Metal5"],  0.39, 0.24,  1.0),
    ("M1-M5 10um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.60, 10.0),
    ("TM2 wide",   ["TopMetal2"],                             5.0,  5.0,  50.0),
]


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_top(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def place(layout, box):
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}; "
            f"{um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# The reach is a polygon inscribed in the 20 um circle, so a point counts as
# covered only when it lies within 20 um; the polygon's shortfall (under
# 0.03 um) errs towards reporting.
def tie_reach(layout, ties):
    radius = TIE_REACH_UM / layout.dbu
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))))
              for k in range(CIRCLE_SIDES)]
    circle = db.Polygon(points)
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    return reach.merged()


def check_latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd   = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont  = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties  = ((activ & psd) - nwell).interacting(cont)
    far   = (nplus - tie_reach(layout, ties)).merged()

    return [("Activ", "LU.b", place(layout, polygon.bbox()),
             f"N+ farther than {TIE_REACH_UM:g} um from a substrate tie")
            for polygon in far.each()]


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# Only the outline of the wide part takes part (its edges that are also edges
# of the metal), so a narrow neighbour is judged over the run of the wide part
# alone, not over the run of the whole shape.
def check_spacing(layout, top):
    violations = []
    for rule, names, wider_um, space_um, run_um in SPACING_RULES:
        half  = int(round(wider_um / 2 / layout.dbu))
        space = int(round(space_um / layout.dbu))
        run   = int(round(run_um / layout.dbu)) + 1
        for name in names:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            outline = metal.edges()
            wide_edges = wide.edges() & outline
            pairs = wide_edges.separation_check(outline, space, False, db.Metrics.Projection,
                                                None, run)
            for pair in pairs.each():
                violations.append((name, rule, place(layout, pair.bbox()),
                                   f"space under {space_um:g} um beside metal wider than "
                                   f"{wider_um:g} um over a run above {run_um:g} um"))
    return violations


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = read_top(argv[1])
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    violations = check_latchup(layout, top) + check_spacing(layout, top)
    for layer, rule, where, what in violations:
        print(f"{rule:<11} {layer:<11} {where} um  {what}")
    print(f"rules: {top.name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
