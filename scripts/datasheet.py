#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py -- write doc/datasheet.rst and its plots
# ------------------------------------------------------------------------------
"""Build the datasheet from the sign-off run, the crossings and the curve benches.

The inputs are the last ``signoff run signoff/wavrail.toml`` (spec/values.csv),
the ``make crossings`` runs, the datasheet benches that ``make datasheet`` runs
at the typical corner, the enlow bench at the three corners and the model's
ripple prediction. A missing input stops the script with a message.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from spicelib import RawRead

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "signoff"
PLOTS     = ROOT / "doc" / "plots"
TYPICAL   = "tt_1v20_27"
CORNERS   = ["tt_1v20_27", "ss_1v08_m40", "ff_1v32_85"]
CROSSINGS = ["ss_1v08_85", "ss_1v32_m40", "ff_1v08_85", "ff_1v32_m40",
             "ss_1v08_m40_bcs", "ff_1v32_85_wcs"]
SETTING   = 0.5


class Missing(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def need(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path.relative_to(ROOT)} is missing")
    return path


def run_dir(bench, corner=TYPICAL):
    return BUILD / f"wavrail.sim.{bench}" / "spec" / bench / corner


def run_log(bench, corner=TYPICAL):
    return need(run_dir(bench, corner) / "run.log").read_text()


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
    data = tomllib.loads(need(ROOT / "signoff" / "wavrail.limits.toml").read_text())
    return data["spec"]


def values(path):
    rows = {}
    with open(need(path)) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    return rows


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def table(header, rows, intro):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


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


def view(figure):
    kind = figure.split(".")[0]
    return {"model":  "model against extracted core",
            "logic":  "RTL and gate netlist",
            "flow":   "routed netlist"}.get(kind, "extracted core")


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


def plot_loadstep(steps):
    plots = {}
    for name, first in (("light", 0), ("heavy", 4)):
        fig, (ax,) = figure_axes()
        for k in range(first, first + 4):
            time, vout = wave("ds_loadstep", f"ds_loadstep_{k}.raw", "v(vout)")
            edge = steps[k]["edge"]
            ax.plot((time - 5e-6) / edge, np.real(vout) * 1e3, lw=0.9, label=f"edge {edge_text(edge)}")
        for bound in (SETTING * 0.97, SETTING * 1.03):
            ax.axhline(bound * 1e3, color="grey", lw=0.8, ls="--")
        ax.set_xlabel("time from the first edge, in edge lengths")
        ax.set_ylabel("VOUT (mV)")
        ax.set_ylim(SETTING * 1e3 - 60, SETTING * 1e3 + 60)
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
    PLOTS.mkdir(parents=True, exist_ok=True)
    rows = values(spec_csv)
    spec = limits()

    steps = cases("ds_loadstep", 8)
    ground = cases("ds_ground", 4)
    startup = cases("ds_startup", 2)
    enrise = cases("ds_enrise", 2)
    psrr = cases("ds_psrr", 5)
    loop = cases("ds_loop", 4)
    noise = cases("ds_noise", 2)
    supply = cases("ds_supply", 2)
    enlow = {corner: figures(run_dir("enlow", corner) / "run.log") for corner in CORNERS}
    crossing = {}
    for bench in ["loadreg", "accuracy", "psrr", "stability", "startup"]:
        for row, records in values(BUILD / "crossings" / bench / "spec" / "values.csv").items():
            crossing[row] = {r["where"]: r for r in records}
    ripple = need(ROOT / "build" / "model" / "ripple.txt").read_text().strip()
    ripple_png = need(ROOT / "build" / "model" / "ripple.png")

    text = ["=================\nwavrail datasheet\n=================\n\n"]
    text.append(
        "wavrail is a linear regulator for the serial output drivers of an image-sensor chip, on IHP SG13G2 "
        "with sg13_lv devices. It draws 400 to 600 mV in 50 mV steps from the 1.2 V rail that the readout logic "
        "shares, and carries 0 to 2.5 mA in its light range and 2.5 to 20 mA in its heavy range. A two-stage "
        "Miller amplifier drives sixteen PMOS pass slices, and a 100 pF MIM capacitor holds the output. "
        "This file is written by ``make datasheet`` (scripts/datasheet.py) and is not edited by hand. Every figure "
        "names its run and says whether it comes from the model, from schematics or from the extracted core. "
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
        ["Load, light range", "0", "", "2.5", "mA"],
        ["Load, heavy range", "2.5", "", "20", "mA"],
        ["Output setting", "400", "", "600", "mV"],
    ], "The figures hold over the conditions below. The sign-off corners are tt_1v20_27, ss_1v08_m40 "
       "(slow transistors, 1.08 V, -40 C) and ff_1v32_85 (fast transistors, 1.32 V, 85 C)."))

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
                               view(figure), status])
        else:
            table_rows.append([entry["name"], entry.get("about", ""), limit, "none", "",
                               view(figure), "not measured in this run"])
    text.append(heading(3, "Specification"))
    text.append(table(["Row", "Condition", "Limit", "Worst", "Where", "View", "Status"], table_rows,
        f"The table below gives every row of the specification with its worst figure over the three corners "
        f"and, for the accuracy row, over 30 fixed-seed mismatch samples at each corner. The figures come from "
        f"``signoff run signoff/wavrail.toml`` ({spec_csv.relative_to(ROOT) if spec_csv.is_relative_to(ROOT) else spec_csv.name})."))

    # Crossings
    names = ["load_regulation", "accuracy", "psrr_dc", "psrr_100k", "psrr_1m",
             "pm_light_noload", "pm_light_full", "pm_heavy_min", "pm_heavy_full", "startup"]
    cross_rows = []
    for name in names:
        if name not in crossing:
            raise Missing(f"the crossings runs hold no row {name}")
        unit = crossing[name][CROSSINGS[0]]["unit"]
        cross_rows.append([f"{name} ({unit})"] + [fmt(float(crossing[name][c]["value"])) for c in CROSSINGS])
    text.append(heading(4, "Crossings"))
    text.append(table(["Row"] + CROSSINGS, cross_rows,
        "The specification's ranges also allow slow and fast transistors at the other ends of supply and "
        "temperature, and the resistors and capacitors against the transistors (bcs the least, wcs the most). "
        "The table gives each row at those crossings from ``make crossings`` on the extracted core, without "
        "mismatch."))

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
        f"at 500 mV from operating points of the ds_ground bench ({TYPICAL}, extracted core). The heavy range "
        "includes its two bleed legs, which carry about 5 mA at 500 mV."))
    off_rows = [[c, fmt(enlow[c]["supply_light_ua"]), fmt(enlow[c]["supply_heavy_ua"]),
                 fmt(enlow[c]["vout_light_mv"]), fmt(max(enlow[c]["gate_vsg_light_mv"], enlow[c]["gate_vsg_heavy_mv"]) * 1e3)]
                for c in CORNERS]
    text.append(table(["Corner", "Supply, RANGE light (uA)", "Supply, RANGE heavy (uA)", "VOUT (mV)",
                       "Largest pass V_SG (uV)"], off_rows,
        "With EN low the regulator draws the currents below from VDD with no load, from operating points of the "
        "enlow bench at each corner (extracted core). The pass gates are read on the drawn core's labelled nets."))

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
        f"ds_startup and ds_enrise benches at {TYPICAL} (extracted core)."))

    # Curves
    text.append(heading(7, "Curves"))
    text.append(f"Every curve below is a transistor simulation at {TYPICAL} with the extracted core, at the "
                "500 mV setting unless the caption says otherwise.\n\n")
    psrr_png = plot_psrr()
    text.append(
        f"Supply rejection against frequency is given below (ds_psrr bench). At 100 kHz it is "
        f"{fmt(psrr[0]['rej100k'])}, {fmt(psrr[1]['rej100k'])} and {fmt(psrr[2]['rej100k'])} dB in the heavy "
        f"range at 2.5, 10 and 20 mA, and {fmt(psrr[3]['rej100k'])} and {fmt(psrr[4]['rej100k'])} dB in the light "
        f"range at 0 and 2.5 mA.\n\n.. image:: {psrr_png}\n\n")
    loop_png = plot_loop()
    loop_text = ", ".join(f"{fmt(c['fu'] / 1e3)} kHz and {fmt(c['pm'])} deg" for c in loop)
    text.append(
        f"The loop gain at the four loads of the stability rows is given below (ds_loop bench, double injection "
        f"at FB). The crossovers and phase margins are, in the order light 0 mA, light 2.5 mA, heavy 2.5 mA and "
        f"heavy 20 mA: {loop_text}.\n\n.. image:: {loop_png}\n\n")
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
            f"bench). The largest deviation from 500 mV is {devs}. {edge_sentence}\n\n"
            f".. image:: {step_plots[name]}\n\n")
    supply_png = plot_pair("ds_supply", 2, ["v(vdd)", "v(vout)"], ["heavy, 10 mA", "light, 2.5 mA"],
                           "supply.png", ["VDD (V)", "VOUT (V)"])
    text.append(
        f"A supply step of 0.12 V up, 0.24 V down and back, each edge 1 us long, is given below (ds_supply bench). "
        f"The largest deviation from 500 mV is {fmt(supply[0]['deviation'])} mV in the heavy range at 10 mA and "
        f"{fmt(supply[1]['deviation'])} mV in the light range at 2.5 mA.\n\n.. image:: {supply_png}\n\n")
    start_png = plot_pair("ds_startup", 2, ["v(vdd)", "v(vout)"], ["light, 0 mA", "heavy, 20 mA"],
                          "startup.png", ["VDD (V)", "VOUT (V)"])
    text.append(f"Start-up from a 10 us supply ramp at the 600 mV setting is given below (ds_startup bench)."
                f"\n\n.. image:: {start_png}\n\n")
    enrise_png = plot_pair("ds_enrise", 2, ["v(en)", "v(vout)"], ["light, 0 mA", "heavy, 20 mA"],
                           "enrise.png", ["EN (V)", "VOUT (V)"])
    text.append(f"Start-up from an EN edge with the supply settled, at the 600 mV setting, is given below "
                f"(ds_enrise bench).\n\n.. image:: {enrise_png}\n\n")
    range_png = plot_pair("ds_range", 1, ["v(rng)", "v(vout)"], ["2.5 mA"], "range.png", ["RANGE (V)", "VOUT (V)"])
    text.append(f"A range change at 2.5 mA, heavy to light at 5 us and back at 65 us, is given below (ds_range "
                f"bench). The range handover is not paced, so VOUT leaves its setting in both directions "
                f"(section 9).\n\n.. image:: {range_png}\n\n")
    noise_png = plot_noise()
    text.append(
        f"The output noise density is given below (ds_noise bench). It is an estimate from ngspice's .noise "
        f"about the operating point, because ngspice has no periodic noise analysis and its devices are silent "
        f"in transient, and it includes the noise of the transistor load sink. Integrated from 10 Hz to 100 MHz "
        f"it is {fmt(noise[0]['total'])} uV rms in the heavy range at 10 mA and {fmt(noise[1]['total'])} uV rms "
        f"in the light range at 2.5 mA.\n\n.. image:: {noise_png}\n\n")
    (PLOTS / "ripple.png").write_bytes(ripple_png.read_bytes())
    text.append(f"The model's prediction of the output ripple from the clocked-logic aggressor, beside the "
                f"system bench's transistor ripple, is given below (``make ripple AGG=clk100m``, model, and the "
                f"system bench at {TYPICAL}, extracted core).\n\n"
                "::\n\n" + "\n".join("    " + line for line in ripple.splitlines() if not line.startswith("plot:")) +
                "\n\n.. image:: plots/ripple.png\n\n")
    text.append("The layout of the drawn core, from ``make layout-png``, is given below.\n\n"
                ".. image:: wr_core_layout.png\n\n")

    # Model
    model = {c: figures(spec_csv.parent / "model" / c / "command.log") for c in CORNERS}
    model_rows = []
    for label, key, digits in (
            ("PSRR at 100 kHz, 400 mV, model (dB)", "psrr_100k_model_400_db", 3),
            ("PSRR at 100 kHz, 400 mV, transistors (dB)", "psrr_100k_transistor_400_db", 3),
            ("PSRR at 100 kHz, 600 mV, model (dB)", "psrr_100k_model_600_db", 3),
            ("PSRR at 100 kHz, 600 mV, transistors (dB)", "psrr_100k_transistor_600_db", 3),
            ("Model error, worse setting (dB)", "psrr_100k_error_db", 2),
            ("Heavy loop crossover, 10 mA, 600 mV (MHz)", "heavy_10m_600_fu_hz", 3),
            ("Heavy phase margin, 10 mA, 600 mV (deg)", "heavy_10m_600_pm_deg", 3),
            ("Light loop crossover, no load, 400 mV (kHz)", "light_0_400_fu_hz", 3),
            ("Light phase margin, no load, 400 mV (deg)", "light_0_400_pm_deg", 3),
            ("Output noise estimate, heavy, 10 mA, 10 Hz to 10 MHz (uV rms)", "heavy_10m_400_noise_est_uvrms", 3),
            ("Output noise estimate, light, 2 mA, 10 Hz to 10 MHz (uV rms)", "light_2m_400_noise_est_uvrms", 3)):
        scale = 1e-6 if key.endswith("fu_hz") and key.startswith("heavy") else 1e-3 if key.endswith("fu_hz") else 1
        cells = []
        for corner in CORNERS:
            if key not in model[corner]:
                raise Missing(f"the model bench at {corner} printed no {key}")
            cells.append(fmt(model[corner][key] * scale, digits))
        model_rows.append([label] + cells)
    text.append(heading(8, "Model"))
    text.append(table(["Figure"] + CORNERS, model_rows,
        "The Python model in model/ is fitted at each corner from block simulations with the extracted core "
        "(the model bench of the sign-off run above) and compared with the whole regulator on transistors. "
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
        f"{fmt(range_worst)} mV (sign-off run, extracted core). Going light, the two slices left on carry a "
        f"sixteenth of the current at the old gate voltage and VOUT collapses within tens of nanoseconds, while "
        f"the light loop needs tens of microseconds. Going heavy, fourteen slices join at the light gate voltage. "
        f"Three paced handovers were tried on the schematic, and the best reached 168.5 mV at tt_1v20_27 and "
        f"237.8 mV at ff_1v32_85, held back by the charge that the amplifier's own range change puts on VG. "
        f"RANGE should therefore change only with the load at its least.\n")

    (ROOT / "doc" / "datasheet.rst").write_text("".join(text))
    print("datasheet: wrote doc/datasheet.rst and", len(list(PLOTS.glob("*.png"))), "plots")


if __name__ == "__main__":
    try:
        main()
    except Missing as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
