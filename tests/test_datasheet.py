# ------------------------------------------------------------------------------
# test_datasheet.py -- views, freshness, sweep and markup of the datasheet
# ------------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"


@pytest.fixture(scope="module")
def sheet():
    spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Markup
# ------------------------------------------------------------------------------


def test_row_text_with_bars_renders_clean(sheet):
    text = sheet.table(["Row", "Condition", "Where"],
                       [["accuracy", "worst |VOUT - setting| / setting", "ff_1v32_85 sample 14"],
                        ["psrr_dc", "*heavy* range, `10 mA`", "tt_1v20_27"]],
                       "The rows are given below.")
    sheet.check_rst(text + "A sentence right after the table.\n")


def test_unescaped_bars_are_reported(sheet):
    with pytest.raises(sheet.Missing, match="docutils"):
        sheet.check_rst("Worst |VOUT - setting| over the run.\n")


def test_markup_ending_without_a_blank_line_is_reported(sheet):
    text = ".. list-table::\n   :header-rows: 1\n\n   * - A\n     - B\nText at once.\n"
    with pytest.raises(sheet.Missing, match="docutils"):
        sheet.check_rst(text)


# ------------------------------------------------------------------------------
# Views from the run's record
# ------------------------------------------------------------------------------


def record(folder, *blocks):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench ds_test"] + [f"* {block}" for block in blocks] + [".subckt wr_core VDD VSS", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    return folder


def test_extracted_core_is_read_from_the_record(sheet, tmp_path):
    run = record(tmp_path / "run", "wr_core, extracted by Magic", "wr_ctrl", "wr_bias")
    assert sheet.run_view(run) == "extracted core"


def test_schematic_core_is_read_from_the_record(sheet, tmp_path):
    run = record(tmp_path / "run", "wr_ctrl", "wr_bias", "wr_core", "wr_divider")
    assert sheet.run_view(run) == "schematic"


def test_record_without_the_core_stops(sheet, tmp_path):
    run = record(tmp_path / "run", "wr_ctrl", "wr_bias")
    with pytest.raises(sheet.Missing):
        sheet.run_view(run)
    with pytest.raises(sheet.Missing):
        sheet.run_view(tmp_path / "absent")


def test_mixed_views_under_one_bench_stop(sheet, tmp_path):
    record(tmp_path / "bench" / "tt_1v20_27", "wr_core, extracted by Magic")
    record(tmp_path / "bench" / "ss_1v08_m40", "wr_core")
    with pytest.raises(sheet.Missing, match="mix"):
        sheet.bench_view(tmp_path / "bench")


# ------------------------------------------------------------------------------
# Freshness
# ------------------------------------------------------------------------------


@pytest.fixture
def tree(sheet, tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "ROOT", tmp_path)
    for name in ("spice/wr_bias.spice", "benches/lib/wr_bench.spice", "build/spice/wr_ctrl.spice",
                 "build/layout/wr_core.gds", "benches/iq.sp"):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x\n")
        os.utime(path, (1000, 1000))
    return tmp_path


def run_log_at(tree, seconds):
    """A run log in the tree, written at the given time."""
    log = tree / "build" / "run.log"
    log.write_text("x = 1\n")
    os.utime(log, (seconds, seconds))
    return log


def test_input_newer_than_the_design_is_used(sheet, tree):
    log = run_log_at(tree, 2000)
    assert sheet.fresh(log, [tree / "benches" / "iq.sp"]) == log


def test_input_older_than_the_design_stops(sheet, tree):
    log = run_log_at(tree, 2000)
    os.utime(tree / "spice" / "wr_bias.spice", (3000, 3000))
    with pytest.raises(sheet.Missing, match="wr_bias.spice"):
        sheet.fresh(log)


def test_input_older_than_its_deck_stops(sheet, tree):
    log = run_log_at(tree, 2000)
    os.utime(tree / "benches" / "iq.sp", (3000, 3000))
    with pytest.raises(sheet.Missing, match="iq.sp"):
        sheet.fresh(log, [tree / "benches" / "iq.sp"])


def test_missing_design_file_stops(sheet, tree):
    log = tree / "build" / "run.log"
    log.write_text("x = 1\n")
    (tree / "build" / "layout" / "wr_core.gds").unlink()
    with pytest.raises(sheet.Missing, match="wr_core.gds"):
        sheet.fresh(log)


# ------------------------------------------------------------------------------
# Phase margin sweep
# ------------------------------------------------------------------------------


def sweep_log(sheet, skip=None, words=False):
    lines = ["Note: a line of the log"]
    for name, loads in (("light", sheet.SWEEP_LIGHT), ("heavy", [0.0] + sheet.SWEEP_HEAVY)):
        for level in sheet.SWEEP_LEVELS:
            for load in loads:
                if (name, level, load) == skip:
                    continue
                tag = name if words else ("0" if name == "light" else "1")
                margin = 60 - 1e3 * load + level
                lines.append(f"level {level} range {tag} load {load:g} fu {2e4 + 1e8 * load:g} pm {margin:g}")
    lines += ["pm_light_sweep_deg = 57.5", "pm_heavy_sweep_deg = 40"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("words", [False, True])
def test_sweep_reads_every_case(sheet, words):
    found = sheet.sweep(sweep_log(sheet, words=words), "log")
    assert len(found) == 2 * (len(sheet.SWEEP_LIGHT) + len(sheet.SWEEP_HEAVY) + 1)
    assert found[("light", 4, 1e-4)][1] == pytest.approx(63.9)
    assert found[("heavy", 0, 0.02)][0] == pytest.approx(2.02e6)


def test_sweep_reads_spice_suffixes(sheet):
    text = sweep_log(sheet).replace("load 1e-05 ", "load 10u ")
    found = sheet.sweep(text, "log")
    assert ("light", 0, pytest.approx(1e-5)) in [(k[0], k[1], k[2]) for k in found]


def test_sweep_with_a_case_missing_stops(sheet):
    with pytest.raises(sheet.Missing, match="level 4"):
        sheet.sweep(sweep_log(sheet, skip=("light", 4, 3e-4)), "log")


def test_sweep_with_a_case_twice_stops(sheet):
    text = sweep_log(sheet)
    line = next(line for line in text.splitlines() if line.startswith("level 0 range 1 load 0.01 "))
    with pytest.raises(sheet.Missing, match="twice"):
        sheet.sweep(text + line + "\n", "log")


# ------------------------------------------------------------------------------
# Plot range
# ------------------------------------------------------------------------------


def test_plot_range_holds_a_deep_dip(sheet):
    trace = 500 + np.concatenate([np.zeros(10), -92 * np.ones(3), np.zeros(10)])
    low, high = sheet.data_range([trace], [485, 515])
    assert low < 408 and high > 515
