#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py -- write doc/datasheet.rst and its plots
# ------------------------------------------------------------------------------
"""Build the datasheet from the sign-off run, the crossings and the curve benches.

The inputs are the last ``signoff run signoff/wavrail.toml`` (spec/values.csv),
the ``make crossings`` runs, the datasheet benches that ``make datasheet`` runs
at the typical corner, the enlow bench at every corner and the model's ripple
prediction. A missing input, or one older than the design it describes, stops
the script with a message. Each figure's view is read from the record of
netlists that signoff keeps in the run's folder.
"""

import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import docutils.core
import docutils.utils

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from spicelib import RawRead

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "signoff"
PLOTS     = ROOT / "doc" / "plots"
TYPICAL   = "tt_1v20_27"
SETTING   = 0.5

# Loads of the stability bench's sweep, each at levels 0 and 4
SWEEP_LIGHT = [0, 10e-6, 30e-6, 100e-6, 170e-6, 300e-6, 1e-3, 2.5e-3]
SWEEP_HEAVY = [2.5e-3, 5e-3, 10e-3, 20e-3]
SWEEP_LEVELS = [0, 4]

# A failed operating point falls back to a transient one without an error
FALLBACK = re.compile(r"source stepping failed|transient op|transient operating point", re.IGNORECASE)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Missing(Exception):
    pass


# ------------------------------------------------------------------------------
# Freshness and views
# ------------------------------------------------------------------------------

def design_files():
    """The files that every simulation of the regulator depends on."""
    files = sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "benches" / "lib").glob("*.spice"))
    files += [ROOT / "build" / "spice" / "wr_ctrl.spice", ROOT / "build" / "layout" / "wr_core.gds"]
    return files


def fresh(path, inputs=(), rerun="make datasheet"):
    """path, after checking that it is newer than the design and the inputs."""
    path = need(path)
    for source in list(design_files()) + [Path(item) for item in inputs]:
        if not source.exists():
            raise Missing(f"{relative(source)} is missing, so {relative(path)} cannot be checked")
        if source.stat().st_mtime > path.stat().st_mtime:
            raise Missing(f"{relative(path)} is older than {relative(source)}; rerun {rerun}")
    return path


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def deck(bench):
    for folder in ("benches", "benches/datasheet"):
        path = ROOT / folder / f"{bench}.sp"
        if path.is_file():
            return path
    raise Missing(f"no deck for bench {bench}")


def run_view(folder):
    """View of wr_core in one run, from the record of the netlists it used."""
    record = need(Path(folder) / "cells.spice")
    extracted = schematic = False
    for line in record.read_text().splitlines():
        if re.fullmatch(r"\*\s*wr_core,\s*extracted\b.*", line.strip()):
            extracted = True
        elif re.fullmatch(r"\*\s*wr_core", line.strip()):
            schematic = True
    if extracted == schematic:
        raise Missing(f"{relative(record)} does not say how wr_core was simulated")
    return "extracted core" if extracted else "schematic"


def bench_view(folder):
    """View shared by every run under folder; mixed views stop the script."""
    records = sorted(Path(folder).rglob("cells.spice"))
    if not records:
        raise Missing(f"{relative(folder)} holds no record of its netlists")
    found = {run_view(record.parent) for record in records}
    if len(found) != 1:
        raise Missing(f"the runs under {relative(folder)} mix views: {', '.join(sorted(found))}")
    return found.pop()


def row_view(figure, spec_dir):
    bench = figure.split(".")[0]
    if bench == "logic":
        return "RTL and gate netlist"
    if bench == "flow":
        return "routed netlist"
    folder = spec_dir / bench
    if not folder.is_dir():
        return "none"
    if bench == "model":
        return f"model against {bench_view(folder)}"
    return bench_view(folder)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def need(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{relative(path)} is missing")
    return path


def run_dir(bench, corner=TYPICAL):
    return BUILD / f"wavrail.sim.{bench}" / "spec" / bench / corner


def run_log(bench, corner=TYPICAL):
    log = fresh(run_dir(bench, corner) / "run.log", [deck(bench)])
    text = log.read_text()
    if FALLBACK.search(text):
        raise Missing(f"{relative(log)} fell back to a transient operating point")
    return text


def cases(bench, count, corner=TYPICAL):
    """The 'case K key value ...' lines of a datasheet bench, as dicts."""
    found = {}
    for line in run_log(bench, corner).splitlines():
        match = re.match(r"case (\d+) (.*)", line)
        if not match:
            continue
        words = match.group(2).replace(",", " ").split()
        values = {}
        for key, value in zip(words, words[1:]):
            if re.fullmatch(r"[a-z_][a-z0-9_]*", key) and re.fullmatch(r"[-+0-9.eE]+", value):
                values[key] = float(value)
        found[int(match.group(1))] = values
    if sorted(found) != list(range(count)):
        raise Missing(f"{bench} at {corner} printed cases {sorted(found)}, not 0 to {count - 1}")
    return [found[k] for k in range(count)]


def figures(log):
    """Every 'name = number' line of a run's log."""
    values = {}
    for line in need(log).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def wave(bench, name, trace, corner=TYPICAL):
    raw = RawRead(str(need(run_dir(bench, corner) / name)))
    axis = raw.get_trace_names()[0]
    return (np.real(raw.get_trace(axis).get_wave()),
            raw.get_trace(trace).get_wave())


def limits():
    """Rows of the locked limits, then the project's own rows."""
    locked = tomllib.loads(need(ROOT / "signoff" / "wavrail.limits.toml").read_text())
    own = tomllib.loads(need(ROOT / "signoff" / "wavrail.toml").read_text())
    return locked["spec"] + own.get("spec", [])


def corners(config="signoff/wavrail.limits.toml"):
    data = tomllib.loads(need(ROOT / config).read_text())
    return [corner["name"] for corner in data["corner"]]


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def sweep(text, where):
    """The 'level L range R load I fu F pm P' lines of the stability bench.

    Returns {(range, level, load): (fu, pm)} with range 'light' or 'heavy'.
    """
    found = {}
    pattern = re.compile(r"\s*level\s+(\S+)\s+range\s+(\S+)\s+load\s+(\S+)\s+fu\s+(\S+)\s+pm\s+(\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        level, name, load, unity, margin = match.groups()
        name = {"0": "light", "1": "heavy"}.get(name, name.lower())
        if name not in ("light", "heavy"):
            raise Missing(f"{where}: unknown range {match.group(2)!r}")
        try:
            key = (name, int(spice_number(level)), spice_number(load))
            value = (spice_number(unity), spice_number(margin))
        except ValueError as error:
            raise Missing(f"{where}: unreadable sweep line {line.strip()!r} ({error})") from error
        if key in found:
            raise Missing(f"{where}: the case {key} is printed twice")
        found[key] = value
    for name, loads in (("light", SWEEP_LIGHT), ("heavy", SWEEP_HEAVY)):
        for level in SWEEP_LEVELS:
            for load in loads:
                if not any(k[0] == name and k[1] == level and math.isclose(k[2], load, rel_tol=1e-6, abs_tol=1e-12)
                           for k in found):
                    raise Missing(f"{where}: no sweep case for {name} range, level {level}, load {load:g} A")
    return found


def values(path):
    rows = {}
    with open(need(path)) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    return rows


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def escape(text):
    """Cell text with reStructuredText's inline markup characters escaped."""
    text = re.sub(r"([\\|*`])", r"\\\1", str(text))
    return re.sub(r"_(?=\s|$|[.,;:)])", r"\\_", text)


def table(header, rows, intro):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {escape(row[0])}".rstrip())
        lines += [f"     - {escape(cell)}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def check_rst(text, name="doc/datasheet.rst"):
    """Parse text with docutils and stop on any warning or error."""
    messages = io.StringIO()
    try:
        docutils.core.publish_doctree(
            text, source_path=name,
            settings_overrides={"report_level": 2, "halt_level": 2, "warning_stream": messages,
                                "file_insertion_enabled": False, "raw_enabled": False})
    except docutils.utils.SystemMessage as error:
        raise Missing(f"docutils: {error}") from error
    if messages.getvalue().strip():
        raise Missing(f"docutils: {messages.getvalue().strip()}")


def heading(number, title):
    text = f"{number} {title}"
    return f"\n{text}\n{'=' * len(text)}\n\n"


def fmt(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    if value == 0:
        return "0"
    scale = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(scale, 4)}f}"


def edge_text(seconds):
    if seconds >= 1e-3:
        return f"{fmt(seconds * 1e3, 2)} ms"
    return f"{fmt(seconds * 1e6, 2)} us"



def same_view(views, *benches):
    found = {views[bench] for bench in benches}
    if len(found) != 1:
        return ", ".join(f"{bench} {views[bench]}" for bench in benches)
    return found.pop()


def crossing_text(views):
    found = set(views.values())
    if len(found) == 1:
        return found.pop()
    return ", ".join(f"{bench} {view}" for bench, view in views.items())


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure_axes(rows=1, height=3.2):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, height * rows), dpi=80, squeeze=False)
    return fig, axes[:, 0]


def save(fig, name):
    fig.tight_layout()
    path = PLOTS / name
    fig.savefig(path)
    plt.close(fig)
    return f"plots/{name}"


def plot_psrr():
    labels = ["heavy, 2.5 mA", "heavy, 10 mA", "heavy, 20 mA", "light, 0 mA", "light, 2.5 mA"]
    fig, (ax,) = figure_axes()
    for k, label in enumerate(labels):
        freq, vdd = wave("ds_psrr", f"ds_psrr_{k}.raw", "v(vdd)")
        _, vout = wave("ds_psrr", f"ds_psrr_{k}.raw", "v(vout)")
        ax.semilogx(freq, 20 * np.log10(np.abs(vdd / vout)), label=label)
    ax.axhline(24, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    return save(fig, "psrr.png")


def plot_loop():
    labels = ["light, 0 mA", "light, 2.5 mA", "heavy, 2.5 mA", "heavy, 20 mA"]
    fig, (gain, phase) = figure_axes(2, 2.6)
    for k, label in enumerate(labels):
        freq, loop = wave("ds_loop", f"ds_loop_{k}.raw", "tloop")
        gain.semilogx(freq, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), label=label)
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for ax in (gain, phase):
        ax.grid(True, which="both", lw=0.3)
    gain.legend(fontsize=8)
    return save(fig, "loop.png")


def data_range(traces, marks=(), pad=0.05):
    """y-limits that hold every trace and mark, with a little room."""
    values = np.concatenate([np.ravel(trace) for trace in traces] + [np.ravel(marks)])
    low, high = float(np.min(values)), float(np.max(values))
    room = pad * (high - low) if high > low else 1.0
    return low - room, high + room


def plot_loadstep(steps):
    plots = {}
    for name, first in (("light", 0), ("heavy", 4)):
        fig, (ax,) = figure_axes()
        traces = []
        for k in range(first, first + 4):
            time, vout = wave("ds_loadstep", f"ds_loadstep_{k}.raw", "v(vout)")
            edge = steps[k]["edge"]
            traces.append(np.real(vout) * 1e3)
            ax.plot((time - 5e-6) / edge, traces[-1], lw=0.9, label=f"edge {edge_text(edge)}")
        bounds = [SETTING * 0.97 * 1e3, SETTING * 1.03 * 1e3]
        for bound in bounds:
            ax.axhline(bound, color="grey", lw=0.8, ls="--")
        ax.set_xlabel("time from the first edge, in edge lengths")
        ax.set_ylabel("VOUT (mV)")
        ax.set_ylim(*data_range(traces, bounds))
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=8)
        plots[name] = save(fig, f"loadstep_{name}.png")
    return plots


def plot_pair(bench, count, traces, labels, name, ylabels, scale_us=True):
    fig, axes = figure_axes(2, 2.4)
    for k in range(count):
        for ax, trace in zip(axes, traces):
            raw_name = f"{bench}_{k}.raw" if count > 1 else f"{bench}.raw"
            time, value = wave(bench, raw_name, trace)
            ax.plot(time * 1e6, np.real(value), lw=0.9, label=labels[k])
    for ax, label in zip(axes, ylabels):
        ax.set_ylabel(label)
        ax.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (us)")
    if count > 1:
        axes[0].legend(fontsize=8)
    return save(fig, name)


def plot_sweep(sweeps):
    """Phase margin against load, light and heavy, both levels at each corner."""
    fig, axes = figure_axes(2, 2.8)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for ax, name, loads in zip(axes, ("light", "heavy"), (SWEEP_LIGHT, SWEEP_HEAVY)):
        places = range(len(loads))
        for index, (corner, found) in enumerate(sweeps.items()):
            for level, style in zip(SWEEP_LEVELS, ("-", "--")):
                margins = [next(value[1] for key, value in found.items()
                                if key[0] == name and key[1] == level
                                and math.isclose(key[2], load, rel_tol=1e-6, abs_tol=1e-12))
                           for load in loads]
                setting = 400 + 50 * level
                ax.plot(places, margins, style, marker="o", ms=3, lw=0.9, color=colours[index % len(colours)],
                        label=f"{corner}, {setting} mV")
        ax.axhline(45, color="grey", lw=0.8, ls="--")
        ax.set_xticks(list(places), [load_text(load) for load in loads])
        ax.set_xlabel(f"load, {name} range")
        ax.set_ylabel("phase margin (deg)")
        ax.grid(True, lw=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    return save(fig, "pm_sweep.png")


def load_text(amps):
    if amps == 0:
        return "0"
    if amps < 1e-3:
        return f"{fmt(amps * 1e6, 2)} uA"
    return f"{fmt(amps * 1e3, 2)} mA"


def plot_noise():
    labels = ["heavy, 10 mA", "light, 2.5 mA"]
    fig, (ax,) = figure_axes()
    for k, label in enumerate(labels):
        freq, density = wave("ds_noise", f"ds_noise_{k}.raw", "onoise_spectrum")
        ax.loglog(freq, np.abs(density) * 1e9, label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    return save(fig, "noise.png")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def main():
    spec_csv = Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "wavrail" / "spec" / "values.csv"
    spec_dir = spec_csv.parent
    every_deck = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "model").glob("*.py"))
    fresh(spec_csv, every_deck, "make test")
    rows = values(spec_csv)
    spec = limits()
    signoff_corners = corners()

    steps = cases("ds_loadstep", 8)
    ground = cases("ds_ground", 4)
    blocks = cases("ds_blocks", 1)[0]
    startup = cases("ds_startup", 2)
    enrise = cases("ds_enrise", 2)
    psrr = cases("ds_psrr", 5)
    loop = cases("ds_loop", 4)
    noise = cases("ds_noise", 2)
    supply = cases("ds_supply", 2)
    efficiency = cases("ds_efficiency", 8)
    efficiency_idle = figures(run_dir("ds_efficiency") / "run.log")
    enlow = {corner: figures(fresh(run_dir("enlow", corner) / "run.log", [deck("enlow")]))
             for corner in signoff_corners}
    crossing = {}
    crossings = corners("crossings/wavrail.toml")
    for bench in ["loadreg", "accuracy", "offset", "psrr", "heavyiq", "stability", "startup"]:
        crossing_csv = fresh(BUILD / "crossings" / bench / "spec" / "values.csv", [deck(bench)], "make crossings")
        for row, records in values(crossing_csv).items():
            crossing[row] = {r["where"]: r for r in records}
    sweeps = {}
    sweep_figures = {}
    for corner in signoff_corners:
        log = fresh(spec_dir / "stability" / corner / "run.log", [deck("stability")], "make test")
        sweeps[corner] = sweep(log.read_text(), relative(log))
        sweep_figures[corner] = figures(log)
    system_log = ROOT / "build" / "model" / "system" / "spec" / "system" / TYPICAL / "run.log"
    model_code = sorted((ROOT / "model").glob("*.py"))
    fresh(system_log, [deck("system")], "make ripple")
    ripple = fresh(ROOT / "build" / "model" / "ripple.txt", model_code + [system_log], "make ripple").read_text().strip()
    ripple_png = fresh(ROOT / "build" / "model" / "ripple.png", model_code, "make ripple")
    views = {bench: bench_view(run_dir(bench).parent) for bench in
             ("ds_loadstep", "ds_ground", "ds_blocks", "ds_startup", "ds_enrise", "ds_psrr", "ds_loop", "ds_noise",
              "ds_supply", "ds_efficiency", "ds_range", "enlow")}
    views["stability"] = bench_view(spec_dir / "stability")
    views["system"] = bench_view(system_log.parent)
    views["ripple"] = bench_view(ROOT / "build" / "model" / f"ripple_clk100m" / "spec" / "ripple")
    views["model"] = bench_view(spec_dir / "model")
    crossing_views = {bench: bench_view(BUILD / "crossings" / bench / "spec" / bench)
                      for bench in ["loadreg", "accuracy", "psrr", "heavyiq", "stability", "startup"]}
    PLOTS.mkdir(parents=True, exist_ok=True)

    text = ["=================\nwavrail datasheet\n=================\n\n"]
    text.append(
        "wavrail is a linear regulator for the serial output drivers of an image-sensor chip, on IHP SG13G2 "
        "with sg13_lv devices. It draws 400 to 600 mV in 50 mV steps from the 1.2 V rail that the readout logic "
        "shares, and carries 0 to 2.5 mA in its light range and 2.5 to 20 mA in its heavy range. A two-stage "
        "Miller amplifier drives sixteen PMOS pass slices, and a 100 pF MIM capacitor holds the output. "
        "This file is written by ``make datasheet`` (scripts/datasheet.py) and is not edited by hand. Every figure "
        "names its run and says whether it comes from the model, from schematics or from the extracted core, as "
        "the run's own record of its netlists gives it. "
        "Extracted core means that wr_core (the amplifier and the pass array) is simulated from its drawn layout "
        "as Magic extracts it with capacitance only, and every other block from its schematic.\n")

    # Pins
    text.append(heading(1, "Pins"))
    text.append(table(["Pin", "Direction", "Function"], [
        ["VDD", "supply", "1.08 to 1.32 V rail shared with the readout logic"],
        ["VSS", "ground", "substrate and return"],
        ["VOUT", "output", "400 to 600 mV, 0 to 20 mA"],
        ["VREF", "input", "200 mV reference, gate load only"],
        ["IBIAS", "input", "10 uA bias current, sunk into an NMOS diode"],
        ["EN", "input", "1 runs the regulator, 0 ties every pass gate to VDD"],
        ["RANGE", "input", "0 light (0 to 2.5 mA), 1 heavy (2.5 to 20 mA)"],
        ["LEVEL[2:0]", "input", "0 to 4 select 400 to 600 mV, 5 to 7 select 400 mV"],
    ], "The regulator has the pins below. Control pins are static CMOS levels on VDD."))

    # Conditions
    text.append(heading(2, "Operating conditions"))
    text.append(table(["Quantity", "Least", "Typical", "Greatest", "Unit"], [
        ["Supply VDD", "1.08", "1.20", "1.32", "V"],
        ["Temperature", "-40", "27", "85", "C"],
        ["Reference VREF", "", "200", "", "mV"],
        ["Bias current IBIAS", "", "10", "", "uA"],
        ["Load, light range, DC sink", "0", "", "2.5", "mA"],
        ["Load, heavy range, DC sink", "2.5", "", "20", "mA"],
        ["Output setting", "400", "", "600", "mV"],
    ], "The figures hold over the conditions below, with the load drawn by a DC sink whose current does not "
       "depend on VOUT, the load of the specification's rows. The sign-off corners are tt_1v20_27, ss_1v08_m40 "
       "(slow transistors, 1.08 V, -40 C), ff_1v32_85 (fast transistors, 1.32 V, 85 C) and ff_1v32_m40 (fast "
       "transistors, 1.32 V, -40 C, with the most resistance and the least capacitance)."))

    # Specification
    table_rows = []
    for entry in spec:
        figure = entry["figure"]
        records = rows.get(entry["name"], [])
        unit = entry.get("unit", "")
        limit = (f"at least {entry['min']}" if "min" in entry else f"at most {entry['max']}") + \
                (f" {unit}" if unit else "")
        if records:
            pick = min if "min" in entry else max
            worst = pick(records, key=lambda r: float(r["value"]))
            bound = entry.get("min", entry.get("max"))
            met = float(worst["value"]) >= bound if "min" in entry else float(worst["value"]) <= bound
            status = ("met" if met else "unmet") + (" (stretch)" if entry.get("stretch") else "")
            table_rows.append([entry["name"], entry.get("about", ""), limit,
                               f"{fmt(float(worst['value']))} {unit}".strip(), worst["where"],
                               row_view(figure, spec_dir), status])
        else:
            table_rows.append([entry["name"], entry.get("about", ""), limit, "none", "",
                               row_view(figure, spec_dir), "not measured in this run"])
    text.append(heading(3, "Specification"))
    text.append(table(["Row", "Condition", "Limit", "Worst", "Where", "View", "Status"], table_rows,
        f"The table below gives every row of the specification, and the rows that the project adds, with its "
        f"worst figure over the corners "
        f"and, for the accuracy row, over 30 fixed-seed mismatch samples at each corner. The figures come from "
        f"``signoff run signoff/wavrail.toml`` ({spec_csv.relative_to(ROOT) if spec_csv.is_relative_to(ROOT) else spec_csv.name})."))

    # Crossings, one line a crossing
    names = [("load_regulation", "Load regulation (mV)"), ("accuracy", "Accuracy (%)"),
             ("offset_light", "Offset, light (mV)"), ("offset_heavy", "Offset, heavy (mV)"),
             ("psrr_dc", "PSRR DC (dB)"), ("psrr_100k", "PSRR 100 kHz (dB)"), ("psrr_1m", "PSRR 1 MHz (dB)"),
             ("heavy_current", "Heavy own current (mA)"), ("pm_light_sweep", "Light margin, sweep (deg)"),
             ("pm_heavy_sweep", "Heavy margin, sweep (deg)"), ("startup", "Start-up (us)")]
    for name, _ in names:
        if name not in crossing:
            raise Missing(f"the crossings runs hold no row {name}")
    cross_rows = []
    for where in crossings:
        cells = [where]
        for name, _ in names:
            if where not in crossing[name]:
                raise Missing(f"the crossings runs hold no {name} at {where}")
            cells.append(fmt(float(crossing[name][where]["value"])))
        cross_rows.append(cells)
    text.append(heading(4, "Crossings"))
    text.append(table(["Crossing"] + [label for _, label in names], cross_rows,
        "The specification's ranges also allow slow and fast transistors at the other ends of supply and "
        "temperature, and the resistors and capacitors against the transistors (bcs the least, wcs the most). "
        f"The table gives the rows at those crossings from ``make crossings`` ({crossing_text(crossing_views)}), "
        "without mismatch. The phase margins are the lowest of each range's load sweep."))

    # Currents
    current_rows = [
        ["light", "0", fmt(ground[0]["ground"]), fmt(ground[0]["supply"])],
        ["light", "2.5", fmt(ground[1]["ground"]), fmt(ground[1]["supply"])],
        ["heavy", "2.5", fmt(ground[2]["ground"]), fmt(ground[2]["supply"])],
        ["heavy", "20", fmt(ground[3]["ground"]), fmt(ground[3]["supply"])],
    ]
    text.append(heading(5, "Supply and ground current"))
    text.append(table(["Range", "Load (mA)", "Ground current (uA)", "Supply current (mA)"], current_rows,
        "The ground current is the current returned through VSS, which excludes the load. The table gives it "
        f"at 500 mV from operating points of the ds_ground bench ({TYPICAL}, {views['ds_ground']}). The heavy "
        "range includes its one bleed leg of about 180 ohm, which carries about 2.7 mA at 500 mV."))
    block_rows = [["wr_divider", fmt(blocks["divider"])],
                  ["wr_bias, with the 10 uA bench current", fmt(blocks["bias"])],
                  ["wr_core", fmt(blocks["core"])],
                  ["wr_ctrl", fmt(blocks["ctrl"])],
                  ["wr_cout", fmt(blocks["cout"])],
                  ["Total", fmt(blocks["total"])]]
    text.append(table(["Block", "Ground current (uA)"], block_rows,
        "The ground current row is read in the light range with no load at 600 mV. The table splits it by block, "
        f"each block returning to ground through a 0 V source of its own in the ds_blocks bench ({TYPICAL}, "
        f"{views['ds_blocks']}). The divider draws about twice the 20 uA of the specification's block "
        "description, because it is drawn 7 um wide (14.3 kohm) so that its current is the light range's "
        "minimum load, which holds the light pass stage's gain down near 100 uA and keeps the phase margin over "
        "the light load sweep (Design failures, entry 16). The bias block carries the 10 uA bench current in its "
        "reference diode, and the core the amplifier's 8 uA sink and its light tail."))
    off_rows = [[c, fmt(enlow[c]["supply_light_ua"]), fmt(enlow[c]["supply_heavy_ua"]),
                 fmt(enlow[c]["vout_light_mv"]), fmt(max(enlow[c]["gate_vsg_light_mv"], enlow[c]["gate_vsg_heavy_mv"]) * 1e3)]
                for c in signoff_corners]
    text.append(table(["Corner", "Supply, RANGE light (uA)", "Supply, RANGE heavy (uA)", "VOUT (mV)",
                       "Largest pass V_SG (uV)"], off_rows,
        "With EN low the regulator draws the currents below from VDD with no load, from operating points of the "
        f"enlow bench at each corner ({views['enlow']}). The pass gates are read on the drawn core's labelled "
        "nets."))

    # Efficiency
    efficiency_rows = []
    for load in (2.5e-3, 10e-3, 20e-3):
        cells = [fmt(load * 1e3, 2)]
        for level in (0, 4):
            case = next((c for c in efficiency if c["level"] == level and math.isclose(c["load"], load)), None)
            if case is None:
                raise Missing(f"ds_efficiency printed no case at level {level} and {load * 1e3:g} mA")
            cells += [fmt(case["supply"]), fmt(case["efficiency"])]
        efficiency_rows.append(cells)
    for key in ("supply_noload_400_ma", "supply_noload_600_ma"):
        if key not in efficiency_idle:
            raise Missing(f"ds_efficiency printed no {key}")
    text.append(table(["Load (mA)", "Supply, 400 mV (mA)", "Efficiency, 400 mV (%)",
                       "Supply, 600 mV (mA)", "Efficiency, 600 mV (%)"], efficiency_rows,
        "The current efficiency of the heavy range, the load current over the supply current, is given below "
        f"from operating points of the ds_efficiency bench ({TYPICAL}, {views['ds_efficiency']}). With no load "
        f"the heavy range draws {fmt(efficiency_idle['supply_noload_400_ma'])} mA at 400 mV and "
        f"{fmt(efficiency_idle['supply_noload_600_ma'])} mA at 600 mV, most of it in the bleed leg."))

    # Start-up
    start_rows = [
        ["supply ramp of 10 us", "light, 0 mA", fmt(startup[0]["settle"]), fmt(startup[0]["overshoot"])],
        ["supply ramp of 10 us", "heavy, 20 mA", fmt(startup[1]["settle"]), fmt(startup[1]["overshoot"])],
        ["EN rise, supply settled", "light, 0 mA", fmt(enrise[0]["settle"]), fmt(enrise[0]["overshoot"])],
        ["EN rise, supply settled", "heavy, 20 mA", fmt(enrise[1]["settle"]), fmt(enrise[1]["overshoot"])],
    ]
    text.append(heading(6, "Start-up"))
    text.append(table(["Event", "Range and load", "Time to within 3 % (us)", "Overshoot (%)"], start_rows,
        f"The table gives the time from the start of the supply ramp, or from the EN edge, to VOUT within 3 % "
        f"of the 600 mV setting for good, and the overshoot above the setting. The figures come from the "
        f"ds_startup and ds_enrise benches at {TYPICAL} ({same_view(views, 'ds_startup', 'ds_enrise')})."))

    # Curves
    text.append(heading(7, "Curves"))
    text.append(f"Every curve below is a transistor simulation at {TYPICAL}, at the 500 mV setting unless the "
                "caption says otherwise. Each caption names its bench and its view.\n\n")
    psrr_png = plot_psrr()
    text.append(
        f"Supply rejection against frequency is given below (ds_psrr bench, {views['ds_psrr']}). At 100 kHz it is "
        f"{fmt(psrr[0]['rej100k'])}, {fmt(psrr[1]['rej100k'])} and {fmt(psrr[2]['rej100k'])} dB in the heavy "
        f"range at 2.5, 10 and 20 mA, and {fmt(psrr[3]['rej100k'])} and {fmt(psrr[4]['rej100k'])} dB in the light "
        f"range at 0 and 2.5 mA.\n\n.. image:: {psrr_png}\n\n")
    loop_png = plot_loop()
    loop_text = ", ".join(f"{fmt(c['fu'] / 1e3)} kHz and {fmt(c['pm'])} deg" for c in loop)
    text.append(
        f"The loop gain at the four loads of the stability rows is given below (ds_loop bench, {views['ds_loop']}, "
        f"double injection at FB). The crossovers and phase margins are, in the order light 0 mA, light 2.5 mA, heavy 2.5 mA and "
        f"heavy 20 mA: {loop_text}.\n\n.. image:: {loop_png}\n\n")
    sweep_png = plot_sweep(sweeps)
    sweep_rows = []
    for corner in signoff_corners:
        cells = [corner]
        for key in ("pm_light_sweep_deg", "pm_heavy_sweep_deg"):
            if key not in sweep_figures[corner]:
                raise Missing(f"the stability bench at {corner} printed no {key}")
            cells.append(fmt(sweep_figures[corner][key]))
        sweep_rows.append(cells)
    text.append(
        f"The phase margin against load in both ranges, at 400 and 600 mV and at every corner, is given below "
        f"from the stability bench's sweep in the sign-off run ({views['stability']}). The dashed line is the "
        f"specification's 45 deg.\n\n.. image:: {sweep_png}\n\n")
    text.append(table(["Corner", "Least margin, light sweep (deg)", "Least margin, heavy sweep (deg)"], sweep_rows,
        "The least margin over each range's sweep and both settings is given below (pm_light_sweep_deg and "
        "pm_heavy_sweep_deg of the same runs)."))
    step_plots = plot_loadstep(steps)
    fastest = {}
    for name, first in (("light", 0), ("heavy", 4)):
        passing = [steps[k] for k in range(first, first + 4) if steps[k]["deviation"] <= 15.0]
        fastest[name] = min((s["edge"] for s in passing), default=None)
    for name, first, span in (("light", 0, "0 to 2.5 mA"), ("heavy", 4, "2.5 to 20 mA")):
        devs = ", ".join(f"{fmt(steps[k]['deviation'])} mV with {edge_text(steps[k]['edge'])} edges"
                         for k in range(first, first + 4))
        edge = fastest[name]
        edge_sentence = (f"The fastest edge of these that keeps VOUT within 3 % (15 mV) is {edge_text(edge)}."
                     if edge is not None else "No edge of these keeps VOUT within 3 %.")
        text.append(
            f"The load step in the {name} range, {span} and back with linear edges, is given below (ds_loadstep "
            f"bench, {views['ds_loadstep']}). The largest deviation from 500 mV is {devs}. {edge_sentence}\n\n"
            f".. image:: {step_plots[name]}\n\n")
    supply_png = plot_pair("ds_supply", 2, ["v(vdd)", "v(vout)"], ["heavy, 10 mA", "light, 2.5 mA"],
                           "supply.png", ["VDD (V)", "VOUT (V)"])
    text.append(
        f"A supply step of 0.12 V up, 0.24 V down and back, each edge 1 us long, is given below (ds_supply bench, "
        f"{views['ds_supply']}). "
        f"The largest deviation from 500 mV is {fmt(supply[0]['deviation'])} mV in the heavy range at 10 mA and "
        f"{fmt(supply[1]['deviation'])} mV in the light range at 2.5 mA.\n\n.. image:: {supply_png}\n\n")
    start_png = plot_pair("ds_startup", 2, ["v(vdd)", "v(vout)"], ["light, 0 mA", "heavy, 20 mA"],
                          "startup.png", ["VDD (V)", "VOUT (V)"])
    text.append(f"Start-up from a 10 us supply ramp at the 600 mV setting is given below (ds_startup bench, "
                f"{views['ds_startup']})."
                f"\n\n.. image:: {start_png}\n\n")
    enrise_png = plot_pair("ds_enrise", 2, ["v(en)", "v(vout)"], ["light, 0 mA", "heavy, 20 mA"],
                           "enrise.png", ["EN (V)", "VOUT (V)"])
    text.append(f"Start-up from an EN edge with the supply settled, at the 600 mV setting, is given below "
                f"(ds_enrise bench, {views['ds_enrise']}).\n\n.. image:: {enrise_png}\n\n")
    range_png = plot_pair("ds_range", 1, ["v(rng)", "v(vout)"], ["2.5 mA"], "range.png", ["RANGE (V)", "VOUT (V)"])
    text.append(f"A range change at 2.5 mA, heavy to light at 5 us and back at 65 us, is given below (ds_range "
                f"bench, {views['ds_range']}). The range handover is not paced, so VOUT leaves its setting in both directions "
                f"(section 9).\n\n.. image:: {range_png}\n\n")
    noise_png = plot_noise()
    text.append(
        f"The output noise density is given below (ds_noise bench, {views['ds_noise']}). It is an estimate from ngspice's .noise "
        f"about the operating point, because ngspice has no periodic noise analysis and its devices are silent "
        f"in transient, and the DC load sink adds no noise. Integrated from 10 Hz to 100 MHz "
        f"it is {fmt(noise[0]['total'])} uV rms in the heavy range at 10 mA and {fmt(noise[1]['total'])} uV rms "
        f"in the light range at 2.5 mA.\n\n.. image:: {noise_png}\n\n")
    (PLOTS / "ripple.png").write_bytes(ripple_png.read_bytes())
    text.append(f"The model's prediction of the output ripple from the clocked-logic aggressor, beside the "
                f"system bench's transistor ripple, is given below (``make ripple AGG=clk100m``, model against "
                f"{views['ripple']}, and the system bench at {TYPICAL}, {views['system']}).\n\n"
                "::\n\n" + "\n".join("    " + line for line in ripple.splitlines() if not line.startswith("plot:")) +
                "\n\n.. image:: plots/ripple.png\n\n")
    text.append("The layout of the drawn core, from ``make layout-png``, is given below.\n\n"
                ".. image:: wr_core_layout.png\n\n")

    # Model
    model = {c: figures(fresh(spec_dir / "model" / c / "command.log", model_code, "make test"))
             for c in signoff_corners}
    model_rows = []
    for label, key, digits in (
            ("PSRR at 100 kHz, 400 mV, model (dB)", "psrr_100k_model_400_db", 3),
            ("PSRR at 100 kHz, 400 mV, transistors (dB)", "psrr_100k_transistor_400_db", 3),
            ("PSRR at 100 kHz, 600 mV, model (dB)", "psrr_100k_model_600_db", 3),
            ("PSRR at 100 kHz, 600 mV, transistors (dB)", "psrr_100k_transistor_600_db", 3),
            ("Model error, worse setting (dB)", "psrr_100k_error_db", 2),
            ("Heavy loop crossover, 10 mA, 600 mV (MHz)", "heavy_10m_600_fu_hz", 3),
            ("Heavy phase margin, 10 mA, 600 mV (deg)", "heavy_10m_600_pm_deg", 3),
            ("Light loop crossover, no load, 400 mV (kHz)", "light_fu_khz", 3),
            ("Light output pole, no load, 400 mV (kHz)", "light_pole_khz", 3),
            ("Light phase margin, no load, 400 mV (deg)", "light_pm_deg", 3),
            ("Output noise estimate, heavy, 10 mA, 10 Hz to 10 MHz (uV rms)", "heavy_10m_400_noise_est_uvrms", 3),
            ("Output noise estimate, light, 2 mA, 10 Hz to 10 MHz (uV rms)", "light_2m_400_noise_est_uvrms", 3)):
        scale = 1e-6 if key.endswith("fu_hz") and key.startswith("heavy") else 1e-3 if key.endswith("fu_hz") else 1
        cells = []
        for corner in signoff_corners:
            if key not in model[corner]:
                raise Missing(f"the model bench at {corner} printed no {key}")
            cells.append(fmt(model[corner][key] * scale, digits))
        model_rows.append([label] + cells)
    text.append(heading(8, "Model"))
    text.append(table(["Figure"] + signoff_corners, model_rows,
        f"The Python model in model/ is fitted at each corner from block simulations ({views['model']}, the "
        "model bench of the sign-off run above) and compared with the whole regulator on transistors. "
        "The table gives its main figures. The noise figures are estimates from ngspice's .noise of the "
        "amplifier and the divider, and leave out the pass array, the bleed and the load."))

    # Limits of use
    range_row = rows.get("range_step", [])
    range_worst = max((float(r["value"]) for r in range_row), default=float("nan"))
    text.append(heading(9, "Limits of use"))
    light_edge = fastest["light"]
    heavy_edge = fastest["heavy"]
    text.append(
        "The light range closes its loop at a few tens of kilohertz, so above its crossover it passes supply "
        f"ripple to the output with little rejection ({fmt(psrr[4]['rej100k'])} dB at 100 kHz and 2.5 mA, "
        "ds_psrr bench). The heavy range is the one for a noisy rail.\n\n"
        "The output capacitor carries a load change until the loop answers, so loads must change no faster than "
        + (f"{edge_text(light_edge)} for a full step in the light range" if light_edge else "the slowest edge tried in the light range")
        + " and "
        + (f"{edge_text(heavy_edge)} in the heavy range" if heavy_edge else "the slowest edge tried in the heavy range")
        + " to stay within 3 % (ds_loadstep bench, section 7).\n\n"
        f"A change of RANGE under load is not paced. The stretch row range_step asks for at most 40 mV and reads "
        f"{fmt(range_worst)} mV (sign-off run, {row_view('rangestep.step_mv', spec_dir)}) on the way to light, in the "
        f"rangestep bench's order (heavy, light for 60 us, heavy), and going heavy from a settled light range, VOUT "
        f"rises toward VDD. Going light, the two slices left on carry a "
        f"sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while "
        f"the light loop needs tens of microseconds. Going heavy, fourteen slices join at the light gate voltage. "
        f"Three paced handovers were tried on the schematic, and the best reached 168.5 mV at tt_1v20_27 and "
        f"237.8 mV at ff_1v32_85, held back by the charge that the amplifier's own range change puts on VG. "
        f"RANGE is a static pin, and VOUT leaves its setting whenever it changes, with no load too.\n")

    document = "".join(text)
    check_rst(document)
    (ROOT / "doc" / "datasheet.rst").write_text(document)
    print("datasheet: wrote doc/datasheet.rst and", len(list(PLOTS.glob("*.png"))), "plots")


if __name__ == "__main__":
    try:
        main()
    except Missing as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
