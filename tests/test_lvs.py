# ------------------------------------------------------------------------------
# test_lvs.py -- make lvs on the drawn core, a size and a finger slip
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["Makefile", "layout", "scripts", "spice"]
SLIP    = os.path.join(ROOT, "tests", "cases", "lvs_size_slip.patch")
FINGERS = os.path.join(ROOT, "tests", "cases", "lvs_finger_slip.patch")
KIT_SET = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "netgen",
                       "ihp-sg13g2_setup.tcl")
MINUTES = 5


def copy_sources(folder):
    for name in SOURCES:
        source = os.path.join(ROOT, name)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(folder, name))
        else:
            shutil.copy2(source, folder)


def apply_patch(folder, patch):
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", patch], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def make_lvs(folder, *settings):
    return subprocess.run(["make", "--no-print-directory", "lvs", f"PYTHON_EXE={sys.executable}", *settings],
                          cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES)


def test_drawn_core_matches(tmp_path):
    copy_sources(tmp_path)
    result = make_lvs(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "lvs: match" in result.stdout


def assert_property_failure(folder, patch):
    copy_sources(folder)
    apply_patch(folder, patch)
    result = make_lvs(folder)
    assert result.returncode != 0
    assert "lvs: no match" in result.stdout
    with open(folder / "build" / "lvs" / "lvs.report") as report:
        assert "Property errors were found" in report.read()


def test_size_slip_fails(tmp_path):
    assert_property_failure(tmp_path, SLIP)


def test_finger_slip_fails(tmp_path):
    assert_property_failure(tmp_path, FINGERS)


# The slip keeps every device's total width, so the kit's setup alone, which
# adds the widths of parallel devices, must still match it.
def test_finger_slip_passes_width_adding(tmp_path):
    copy_sources(tmp_path)
    apply_patch(tmp_path, FINGERS)
    result = make_lvs(tmp_path, f"NETGEN_SET={KIT_SET}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "lvs: match" in result.stdout
