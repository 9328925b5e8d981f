# ------------------------------------------------------------------------------
# crossings_doc.py -- doc/crossings.rst from the runs of make crossings
# ------------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

# The datasheet's readers and writers of tables, headings, figures and
# values.csv, so that both documents format and check their text alike
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import Missing, check_rst, figures, fmt, heading, table, values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "crossings"
CONFIG = ROOT / "crossings" / "wavrail.toml"
BENCHES = ["ota", "divider", "loadreg", "accuracy", "offset", "psrr", "heavyiq", "stability", "startup"]
ROWS = ["load_regulation", "accuracy", "offset_light", "offset_heavy", "psrr_dc", "psrr_100k", "psrr_1m", "heavy_current",
        "pm_light_noload", "pm_light_full", "pm_heavy_min", "pm_heavy_full",
        "pm_light_sweep", "pm_heavy_sweep", "startup"]


def run_seconds(bench, corner):
    folder = RUNS / bench / "spec" / bench / corner
    log, deck = folder / "run.log", folder / "run.sp"
    if not (log.exists() and deck.exists()):
        raise Missing(f"no run of {bench} at {corner} in {folder}")
    return int(log.stat().st_mtime - deck.stat().st_mtime)


def main():
    config = tomllib.loads(CONFIG.read_text())
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    limits = {spec["name"]: spec for spec in config["spec"]}

    records = {}
    for bench in BENCHES:
        if bench in ("ota", "divider"):
            continue
        for row, found in values(RUNS / bench / "spec" / "values.csv").items():
            for record in found:
                records.setdefault(row, {})[record["where"]] = record
    for row in ROWS:
        found = records.get(row, {})
        if sorted(found) != sorted(names):
            raise Missing(f"row {row} has no value at {sorted(set(names) - set(found))}")

    text = ["=========================\nwavrail corner crossings\n=========================\n\n",
            "This file is written by scripts/crossings_doc.py from the runs of ``make crossings`` and is not "
            "edited by hand. Every figure comes from the regulator with wr_core drawn and extracted by Magic "
            "(capacitance only) and the other blocks as schematics.\n\n"]

    text.append(heading(1, "Crossings"))
    rows = []
    for corner in corners:
        passives = (f"resistors {corner['res']}, capacitors {corner['cap']}" if "res" in corner else "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", passives])
    text.append(table(["Crossing", "Transistors", "Supply", "Temperature", "Resistors and capacitors"], rows,
                      "The sign-off corners pair slow transistors with low supply and cold, and fast transistors "
                      "with high supply and heat, and ff_1v32_m40 pairs fast cold transistors with the most "
                      "resistance and the least capacitance. The specification's ranges also allow the crossings "
                      "below, at which each block's shortest bench runs once, outside CI. Each is a corner of "
                      "crossings/wavrail.toml, which carries the limits of the rows that these benches judge."))

    text.append(heading(2, "Worst figures"))
    rows = []
    for row in ROWS:
        spec = limits[row]
        found = records[row]
        pick = min if "min" in spec else max
        where = pick(found, key=lambda name: float(found[name]["value"]))
        value = float(found[where]["value"])
        bound = spec.get("min", spec.get("max"))
        met = value >= bound if "min" in spec else value <= bound
        limit = ("at least " if "min" in spec else "at most ") + f"{bound} {spec.get('unit', '')}".strip()
        rows.append([row, f"{fmt(value)} {spec.get('unit', '')}".strip(), where, limit,
                     ("met" if met else "unmet") + (" (stretch)" if spec.get("stretch") else "")])
    text.append(table(["Row", "Worst", "Crossing", "Limit", "Status"], rows,
                      "The table gives the worst figure of each row over the crossings and where it falls."))

    text.append(heading(3, "Phase margin at each crossing"))
    rows = []
    for name in names:
        rows.append([name] + [fmt(float(records[row][name]["value"])) for row in
                              ("pm_light_sweep", "pm_heavy_sweep", "pm_light_noload", "pm_heavy_full")])
    text.append(table(["Crossing", "Light sweep minimum (deg)", "Heavy sweep minimum (deg)",
                       "Light, no load (deg)", "Heavy, 20 mA (deg)"], rows,
                      "The stability bench sweeps each range's loads (light 0, 10 uA, 30 uA, 100 uA, 170 uA, "
                      "300 uA, 1 mA and 2.5 mA, heavy 2.5, 5, 10 and 20 mA) at 400 and 600 mV. The table gives the "
                      "lowest margin of each range's sweep at each crossing, beside two of the rows."))

    text.append(heading(4, "Amplifier and divider"))
    rows = []
    for name in names:
        ota = figures(RUNS / "ota" / "spec" / "ota" / name / "run.log")
        divider = figures(RUNS / "divider" / "spec" / "divider" / name / "run.log")
        worst_tap = max(abs(divider[f"tap{k}_error_pct"]) for k in range(5))
        rows.append([name, fmt(ota["gain_heavy_db"]), fmt(ota["supply_heavy_db"]), fmt(ota["gain_light_db"]),
                     fmt(ota["supply_light_db"]), f"{worst_tap:.4f}", fmt(divider["current_ua"])])
    text.append(table(["Crossing", "Gain, heavy (dB)", "Supply, heavy (dB)", "Gain, light (dB)",
                       "Supply, light (dB)", "Worst tap error (%)", "Divider current (uA)"], rows,
                      "The amplifier's block bench gives its DC gain and its input-referred supply sensitivity "
                      "(1 - VG/VDD) in each range, and the divider's bench the worst error of its five tap "
                      "ratios and its current at 600 mV."))

    text.append(heading(5, "Run time"))
    rows = []
    for bench in BENCHES:
        rows.append([bench] + [str(run_seconds(bench, name)) for name in names])
    text.append(table(["Bench"] + names, rows,
                      "The table gives the wall time of each run in seconds, from the writing of its deck to the "
                      "last line of its log, with several runs at once."))

    document = "".join(text).rstrip() + "\n"
    check_rst(document, "doc/crossings.rst")
    (ROOT / "doc" / "crossings.rst").write_text(document)


if __name__ == "__main__":
    try:
        main()
    except Missing as error:
        print(f"crossings_doc: {error}", file=sys.stderr)
        sys.exit(1)
