# ------------------------------------------------------------------------------
# test_rules.py -- known cases for the rule script
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")
LINE   = re.compile(r"^(\S+(?: \S+)?)\s+(\S+)\s+\((\S+), (\S+); (\S+), (\S+)\) um")


# Cases are rectangles in text, one a line: layer datatype x1 y1 x2 y2 in um.
# "cell NAME" puts the lines below into a cell of that name placed in the top
# cell at the origin, "top" returns to the top cell, and "text NAME layer
# datatype x y" places a text.
def build(case, directory):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    cell = top
    with open(os.path.join(CASES, case + ".rects")) as source:
        for line in source:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if fields[0] == "cell":
                cell = layout.create_cell(fields[1])
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
                continue
            if fields[0] == "top":
                cell = top
                continue
            if fields[0] == "text":
                layer, datatype = int(fields[2]), int(fields[3])
                spot = db.DTrans(float(fields[4]), float(fields[5]))
                cell.shapes(layout.layer(layer, datatype)).insert(db.DText(fields[1], spot))
                continue
            layer, datatype = int(fields[0]), int(fields[1])
            x1, y1, x2, y2 = (float(value) for value in fields[2:6])
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(directory, case + ".gds")
    layout.write(path)
    return path


SHAPE_CHECKS = ["--check", "latchup", "--check", "spacing"]
BLEED_VSS    = ["--check", "load", "--path", "bleed_vss"]


def run(path, options=SHAPE_CHECKS):
    result = subprocess.run([sys.executable, SCRIPT, *options, path], capture_output=True, text=True)
    found = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            found.append((match.group(1), match.group(2),
                          tuple(float(match.group(k)) for k in range(3, 7))))
    return result.returncode, found


def near(box, expected, tolerance=0.05):
    return all(abs(a - b) <= tolerance for a, b in zip(box, expected))


@pytest.mark.parametrize("case, rule, layer, place", [
    ("lu_far",   "LU.b",       "Activ",     (19.0, 0.0, 40.0, 1.0)),
    ("m1_wide",  "M1 wide",    "Metal1",    (1.0, 0.0, 1.2, 5.0)),
    ("m3_wide",  "M2-M5 wide", "Metal3",    (0.5, 0.0, 0.72, 3.0)),
    ("m4_ten",   "M1-M5 10um", "Metal4",    (12.0, 0.0, 12.5, 15.0)),
    ("tm2_wide", "TM2 wide",   "TopMetal2", (6.0, 0.0, 10.0, 60.0)),
    ("m1_run",   "M1 wide",    "Metal1",    (1.0, 0.0, 1.2, 1.8)),
    ("m3_run",   "M2-M5 wide", "Metal3",    (0.5, 0.0, 0.72, 1.8)),
])
def test_violation_reported_in_place(tmp_path, case, rule, layer, place):
    code, found = run(build(case, tmp_path))
    assert code == 1
    assert len(found) == 1, found
    found_rule, found_layer, box = found[0]
    assert found_rule == rule
    assert found_layer == layer
    assert near(box, place), box


@pytest.mark.parametrize("case", ["clean", "m4_ten_half", "tm2_half", "tm2_short"])
def test_clean_case_passes(tmp_path, case):
    code, found = run(build(case, tmp_path))
    assert (code, found) == (0, [])


def test_load_path_clean(tmp_path):
    code, found = run(build("load_clean", tmp_path), BLEED_VSS)
    assert (code, found) == (0, [])


def test_load_path_halved_width(tmp_path):
    code, found = run(build("load_narrow", tmp_path), BLEED_VSS)
    assert code == 1 and found
    for rule, layer, box in found:
        assert (rule, layer) == ("load width", "Metal2")
        assert box[0] >= 10.0 - 0.05 and box[2] <= 30.0 + 0.05, box


def test_load_path_halved_cuts(tmp_path):
    code, found = run(build("load_cuts", tmp_path), BLEED_VSS)
    assert code == 1
    assert len(found) == 1, found
    rule, layer, box = found[0]
    assert (rule, layer) == ("load cuts", "Via2")
    assert near(box, (27.5, 0.1, 28.92, 1.12)), box


def test_load_path_without_pin_fails(tmp_path):
    code, found = run(build("m1_wide", tmp_path), BLEED_VSS)
    assert code == 2 and not found


def test_missing_input_fails(tmp_path):
    code, found = run(str(tmp_path / "absent.gds"))
    assert code == 2 and not found


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 40)
    code, found = run(str(path))
    assert code == 2 and not found
