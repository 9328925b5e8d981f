# ------------------------------------------------------------------------------
# rules.py -- latch-up, wide-metal spacing and load-path current rules
# ------------------------------------------------------------------------------

# Measures two groups of the kit's rules on a GDS file, LU.b (every part of an
# N+ area outside an NWell within 20 um of a substrate tie) and the spacing of
# wide metal over a parallel run, and the project's rules on the load path:
# width per milliampere, cuts per milliampere and the supply drops. Prints one
# line per violation with its rule, layer and place in um, and exits 1 on any
# violation and 2 on an input that cannot be read or a check that cannot run.
#
# Layer numbers are those of the kit's KLayout layer definitions
# (ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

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


# ------------------------------------------------------------------------------
# Load path
# ------------------------------------------------------------------------------

# Conductors from the bottom up; via k joins conductor k and conductor k + 1.
CONDUCTORS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
              ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS       = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
              ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]

# Nominal sheet resistance (ohm a square) and resistance of one cut (ohm), as
# the kit's Magic extraction rules give them
SHEET_OHM  = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
              "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM    = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# Cuts closer than twice this grow (um) belong to one via array
CUT_GROUP_UM = {"Via1": 0.2, "Via2": 0.2, "Via3": 0.2, "Via4": 0.2, "TopVia1": 0.25, "TopVia2": 0.6}

WIDTH_LAYERS  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
UM_PER_MA     = 1.0
MA_PER_CUT    = 0.2
PIECE_MIN_UM  = 0.2
BUCKET_UM     = 2.0

# key, pin, current (mA), cell holding the devices, their contact's landing,
# drop limit (mV, None for none)
LOAD_PATHS = [
    ("vdd",        "VDD",  26.0, "wr_core_slice", "p+",   10.0),
    ("vout",       "VOUT", 26.0, "wr_core_slice", "p+",   10.0),
    ("bleed_vout", "VOUT",  4.0, "wr_core_bleed", "poly", None),
    ("bleed_vss",  "VSS",   4.0, "wr_core_bleed", "n+",   None),
]


class InputError(Exception):
    pass


class CheckError(Exception):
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
# Load path
# ------------------------------------------------------------------------------

# The net of each path, from its pin text to the devices' contacts, is cut
# into rectangles of at most twice their width, and solved as a resistor
# network: sheet resistance between touching pieces of one metal, one
# resistor a cut between metals. The path's current enters at the pin and
# leaves in equal parts at every contact of the net in the devices' cell that
# lands on the named diffusion or poly. A piece's current is what crosses it
# in its own metal; metal over a device's diffusion is the device's own and
# is held to the cut rule only.

class Pieces:
    def __init__(self, dbu):
        self.step = int(round(BUCKET_UM / dbu))
        self.boxes = []
        self.layer = []
        self.buckets = {}

    def add(self, layer, box):
        index = len(self.boxes)
        self.boxes.append(box)
        self.layer.append(layer)
        step = self.step
        for bx in range(box.left // step, box.right // step + 1):
            for by in range(box.bottom // step, box.top // step + 1):
                self.buckets.setdefault((layer, bx, by), []).append(index)
        return index

    def find(self, layer, point):
        key = (layer, point.x // self.step, point.y // self.step)
        for index in self.buckets.get(key, []):
            if self.boxes[index].contains(point):
                return index
        return None


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(part.bbox())
    return boxes


def split(box, dbu):
    width, height = box.width(), box.height()
    longer, shorter = max(width, height), min(width, height)
    count = max(1, min(math.ceil(longer / (2 * shorter)), math.ceil(longer * dbu / PIECE_MIN_UM)))
    parts = []
    for k in range(count):
        if width >= height:
            x1 = box.left + width * k // count
            x2 = box.left + width * (k + 1) // count
            parts.append(db.Box(x1, box.bottom, x2, box.top))
        else:
            y1 = box.bottom + height * k // count
            y2 = box.bottom + height * (k + 1) // count
            parts.append(db.Box(box.left, y1, box.right, y2))
    return parts


def overlaps(first, second):
    """Pairs (a, b, length) of intervals (start, end, index) that overlap."""
    first = sorted(first)
    second = sorted(second)
    pairs = []
    j = 0
    for start, end, a in first:
        while j < len(second) and second[j][1] <= start:
            j += 1
        k = j
        while k < len(second) and second[k][0] < end:
            length = min(end, second[k][1]) - max(start, second[k][0])
            if length > 0:
                pairs.append((a, second[k][2], length))
            k += 1
    return pairs


def neighbours(pieces, indices):
    """In-plane pairs (a, b, shared length, axis) of one conductor's pieces."""
    right, left, top, bottom = {}, {}, {}, {}
    for i in indices:
        box = pieces.boxes[i]
        right.setdefault(box.right, []).append((box.bottom, box.top, i))
        left.setdefault(box.left, []).append((box.bottom, box.top, i))
        top.setdefault(box.top, []).append((box.left, box.right, i))
        bottom.setdefault(box.bottom, []).append((box.left, box.right, i))
    pairs = []
    for x, edges in right.items():
        if x in left:
            pairs += [(a, b, length, "x") for a, b, length in overlaps(edges, left[x])]
    for y, edges in top.items():
        if y in bottom:
            pairs += [(a, b, length, "y") for a, b, length in overlaps(edges, bottom[y])]
    return pairs


def instance_boxes(layout, top, name):
    boxes = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name == name:
            boxes.append(cell.bbox().transformed(iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return boxes


def pin_points(layout, top, text):
    numbers = {spec[0]: name for name, spec in CONDUCTORS}
    points = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in numbers:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == text:
                points.append((numbers[info.layer], shape.text.trans.disp))
    return points


def solve_path(layout, top, l2n, layers, sinks_region, path):
    key, pin, current_ma, cell, landing, limit_mv = path
    dbu = layout.dbu
    points = pin_points(layout, top, pin)
    if not points:
        raise CheckError(f"load path {key}: no {pin} pin text on a metal")
    conductor, point = points[0]
    net = l2n.probe_net(layers[conductor], point)
    if net is None:
        raise CheckError(f"load path {key}: the {pin} pin text lies on no {conductor}")

    # Pieces of the net
    pieces = Pieces(dbu)
    by_layer = {}
    for name, _ in CONDUCTORS:
        shapes = l2n.shapes_of_net(net, layers[name], True)
        by_layer[name] = [pieces.add(name, part) for box in rectangles(shapes)
                          for part in split(box, dbu)]
    count = len(pieces.boxes)

    rows, cols, values = [], [], []

    def conductance(a, b, g):
        rows.extend([a, b, a, b])
        cols.extend([a, b, b, a])
        values.extend([g, g, -g, -g])

    branches = []
    for name, _ in CONDUCTORS:
        sheet = SHEET_OHM[name]
        for a, b, length, axis in neighbours(pieces, by_layer[name]):
            box_a, box_b = pieces.boxes[a], pieces.boxes[b]
            if axis == "x":
                squares = box_a.width() / 2 / box_a.height() + box_b.width() / 2 / box_b.height()
            else:
                squares = box_a.height() / 2 / box_a.width() + box_b.height() / 2 / box_b.width()
            g = 1.0 / (sheet * squares)
            conductance(a, b, g)
            branches.append((a, b, g, axis))

    cuts = []
    for level, (name, _) in enumerate(VIAS):
        lower, upper = CONDUCTORS[level][0], CONDUCTORS[level + 1][0]
        region = l2n.shapes_of_net(net, layers[name], True).merged()
        for polygon in region.each():
            centre = polygon.bbox().center()
            a = pieces.find(lower, centre)
            b = pieces.find(upper, centre)
            if a is None or b is None:
                raise CheckError(f"load path {key}: a {name} cut at {place(layout, polygon.bbox())} "
                                 f"lands on no metal of the net")
            g = 1.0 / CUT_OHM[name]
            conductance(a, b, g)
            cuts.append((name, polygon.bbox(), a, b, g))

    # Sinks: the net's contacts in the devices' cell
    sink_nodes = []
    for polygon in sinks_region[(cell, landing)].each():
        node = pieces.find("Metal1", polygon.bbox().center())
        if node is not None:
            sink_nodes.append(node)
    if not sink_nodes:
        raise CheckError(f"load path {key}: no {landing} contact of the {pin} net in {cell}")

    # Solve with the pin pieces held at 0 V
    pin_nodes = [i for i in by_layer[conductor] if pieces.boxes[i].contains(point)]
    if not pin_nodes:
        raise CheckError(f"load path {key}: no piece of {conductor} holds the {pin} pin text")
    for node in pin_nodes:
        rows.append(node)
        cols.append(node)
        values.append(1e6)
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(count, count))
    load = np.zeros(count)
    for node in sink_nodes:
        load[node] += current_ma * 1e-3 / len(sink_nodes)
    # Parts of the net that no current reaches stay at 0 V through a leak
    matrix = matrix + sparse.identity(count) * 1e-9
    voltage = linalg.spsolve(matrix.tocsc(), load)
    if not np.all(np.isfinite(voltage)):
        raise CheckError(f"load path {key}: the network has no solution")

    # Currents across pieces, in mA
    inflow = np.zeros(count)
    outflow = np.zeros(count)
    along_x = np.zeros(count)
    along_y = np.zeros(count)
    for a, b, g, axis in branches:
        flow = g * (voltage[a] - voltage[b]) * 1e3
        if flow > 0:
            outflow[a] += flow
            inflow[b] += flow
        else:
            inflow[a] -= flow
            outflow[b] -= flow
        target = along_x if axis == "x" else along_y
        target[a] += abs(flow)
        target[b] += abs(flow)

    return pieces, voltage, inflow, outflow, along_x, along_y, cuts, sink_nodes


def check_load_paths(layout, top, keys, report):
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    sink_boxes = {path[3]: instance_boxes(layout, top, path[3]) for path in LOAD_PATHS}
    flat_top.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {}
    for name, spec in CONDUCTORS + VIAS:
        layers[name] = l2n.make_layer(flat.layer(*spec), name)
    for name, _ in CONDUCTORS:
        l2n.connect(layers[name])
    for level, (name, _) in enumerate(VIAS):
        l2n.connect(layers[CONDUCTORS[level][0]], layers[name])
        l2n.connect(layers[name], layers[CONDUCTORS[level + 1][0]])
    l2n.extract_netlist()

    activ   = region(flat, flat_top, ACTIV)
    psd     = region(flat, flat_top, PSD)
    gatpoly = region(flat, flat_top, GATPOLY)
    cont    = db.Region(flat_top.begin_shapes_rec(flat.find_layer(*CONT))) \
        if flat.find_layer(*CONT) is not None else db.Region()
    landings = {"p+": activ & psd, "n+": activ - psd, "poly": gatpoly - activ}
    sinks_region = {}
    for path in LOAD_PATHS:
        cell, landing = path[3], path[4]
        area = db.Region()
        for box in sink_boxes[cell]:
            area.insert(box)
        sinks_region[(cell, landing)] = cont.interacting(area.merged()).interacting(landings[landing])

    device_metal = Pieces(flat.dbu)
    for box in rectangles(activ):
        device_metal.add("Activ", box)

    violations = []
    for path in LOAD_PATHS:
        key, pin, current_ma, cell, landing, limit_mv = path
        if key not in keys:
            continue
        pieces, voltage, inflow, outflow, along_x, along_y, cuts, sinks = \
            solve_path(flat, flat_top, l2n, layers, sinks_region, path)
        dbu = flat.dbu

        # Width
        worst = None
        for i, box in enumerate(pieces.boxes):
            name = pieces.layer[i]
            crossing = max(inflow[i], outflow[i])
            if name not in WIDTH_LAYERS or crossing < 1e-4:
                continue
            if device_metal.find("Activ", box.center()) is not None:
                continue
            width = (box.height() if along_x[i] >= along_y[i] else box.width()) * dbu
            ratio = crossing * UM_PER_MA / width
            if worst is None or ratio > worst[0]:
                worst = (ratio, name, width, crossing)
            if width < crossing * UM_PER_MA - 1e-6:
                violations.append((name, "load width", place(flat, box),
                                   f"{key}: {width:.3f} um carries {crossing:.3f} mA, "
                                   f"at least {UM_PER_MA:g} um a mA needed"))

        # Cuts, by via array
        fewest = None
        for name, _ in VIAS:
            level_cuts = [cut for cut in cuts if cut[0] == name]
            if not level_cuts:
                continue
            grow = int(round(CUT_GROUP_UM[name] / dbu))
            groups = db.Region()
            for cut in level_cuts:
                groups.insert(cut[1])
            groups = groups.sized(grow).merged()
            members = {}
            for cut in level_cuts:
                for number, group in enumerate(groups.each()):
                    if group.bbox().contains(cut[1].center()) and group.inside(cut[1].center()):
                        members.setdefault(number, []).append(cut)
                        break
            for number, group_cuts in members.items():
                flow = sum(abs(g * (voltage[a] - voltage[b])) for _, _, a, b, g in group_cuts) * 1e3
                if flow < 1e-4:
                    continue
                needed = math.ceil(flow / MA_PER_CUT - 1e-6)
                ratio = flow / (len(group_cuts) * MA_PER_CUT)
                if fewest is None or ratio > fewest[0]:
                    fewest = (ratio, name, len(group_cuts), flow, needed)
                if len(group_cuts) < needed:
                    box = db.Box()
                    for cut in group_cuts:
                        box += cut[1]
                    violations.append((name, "load cuts", place(flat, box),
                                       f"{key}: {len(group_cuts)} cuts carry {flow:.3f} mA, "
                                       f"at least {needed} needed"))

        # Drop
        far = max(sinks, key=lambda node: abs(voltage[node]))
        drop_mv = abs(voltage[far]) * 1e3
        if limit_mv is not None and drop_mv >= limit_mv:
            violations.append(("Metal1", "load drop", place(flat, pieces.boxes[far]),
                               f"{key}: {drop_mv:.2f} mV from the {pin} pin at "
                               f"{current_ma:g} mA, under {limit_mv:g} mV needed"))

        line = f"path {key:<10} {current_ma:g} mA"
        if worst:
            line += f"  narrowest for its current {worst[2]:.3f} um on {worst[1]} for {worst[3]:.3f} mA"
        if fewest:
            line += (f"  fewest for its current {fewest[2]} cuts on {fewest[1]} for "
                     f"{fewest[3]:.3f} mA ({fewest[4]} needed)")
        line += f"  drop {drop_mv:.2f} mV"
        if limit_mv is not None:
            line += f" (limit {limit_mv:g} mV)"
        report.append(line)
    return violations


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

CHECKS = ["latchup", "spacing", "load"]

def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run only this check (repeatable); all by default")
    parser.add_argument("--path", action="append", choices=[path[0] for path in LOAD_PATHS],
                        help="measure only this load path (repeatable); all by default")
    parser.add_argument("layout")
    try:
        options = parser.parse_args(argv[1:])
    except SystemExit:
        return 2
    checks = options.check or CHECKS
    try:
        layout, top = read_top(options.layout)
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    violations = []
    report = []
    try:
        if "latchup" in checks:
            violations += check_latchup(layout, top)
        if "spacing" in checks:
            violations += check_spacing(layout, top)
        if "load" in checks:
            keys = options.path or [path[0] for path in LOAD_PATHS]
            violations += check_load_paths(layout, top, keys, report)
    except CheckError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(line)
    for layer, rule, where, what in violations:
        print(f"{rule:<11} {layer:<11} {where} um  {what}")
    print(f"rules: {top.name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
