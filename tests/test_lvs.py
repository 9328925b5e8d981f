# ------------------------------------------------------------------------------
# test_lvs.py -- make lvs on the drawn core and on a size slip
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["Makefile", "layout", "scripts", "spice"]
SLIP    = os.path.join(ROOT, "tests", "cases", "lvs_size_slip.patch")
MINUTES = 5


def copy_sources(folder):
    for name in SOURCES:
        source = os.path.join(ROOT, name)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(folder, name))
        else:
            shutil.copy2(source, folder)


def make_lvs(folder):
    return subprocess.run(["make", "--no-print-directory", "lvs", f"PYTHON_EXE={sys.executable}"],
                          cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES)


def test_drawn_core_matches(tmp_path):
    copy_sources(tmp_path)
    result = make_lvs(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "lvs: match" in result.stdout


def test_size_slip_fails(tmp_path):
    copy_sources(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", SLIP], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = make_lvs(tmp_path)
    assert result.returncode != 0
    assert "lvs: no match" in result.stdout
    with open(tmp_path / "build" / "lvs" / "lvs.report") as report:
        assert "Property errors were found" in report.read()
