# ------------------------------------------------------------------------------
# bench.py -- model fit and transistor comparison at one corner
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, spice
from .equations import Loop, integrated_rms, pelgrom_sigma
from .fit import Banded, Table, fit_first, fit_rational
from .measure import MeasureError, pole_frequency, read_raw, value_at, worst

SAMPLES = 30
FIT_TOP_HEAVY = 30e6
FIT_TOP_LIGHT = 500e3
NOISE_BAND = (10.0, 10e6)
LOAD_STEP = 17.5e-3
CORE_TRACES = ["v(xcore.vg)", "i(vhold)", "i(vfb)"]


class Corner:
    """Paths and conditions that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set; run through signoff") from error
        self.name = os.environ.get("SIGNOFF_CORNER", "unknown")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------


def run_divider(corner):
    printed = spice.run(decks.divider_deck(corner.header, corner.netlist, corner.folder),
                        corner.folder, "divider")
    divider = {}
    for level in (0, 4):
        for key in (f"ratio_{level}", f"current_{level}"):
            if key not in printed:
                raise MeasureError(f"divider: {key} was not printed")
        freq, supply = read_raw(corner.folder / f"divider_supply_{level}.raw", ["v(fb)"])
        _, tap = read_raw(corner.folder / f"divider_tap_{level}.raw", ["v(fb)"])
        noise_freq, noise = read_raw(corner.folder / f"divider_noise_{level}.raw", ["onoise_spectrum"])
        tap_fit = fit_rational(freq, tap["v(fb)"], 1, 1, band=(0.1, FIT_TOP_HEAVY), name=f"divider tap {level}")
        divider[level] = {
            "ratio": printed[f"ratio_{level}"],
            "current": printed[f"current_{level}"],
            "tap": Banded(tap_fit, Table(freq, tap["v(fb)"]), FIT_TOP_HEAVY),
            "supply": Table(freq, supply["v(fb)"]),
            "noise": (noise_freq, np.abs(noise["onoise_spectrum"])),
        }
    return divider


def run_divider_mismatch(corner):
    ratios = {0: [], 4: []}
    for seed in range(1, SAMPLES + 1):
        printed = spice.run(decks.divider_sample_deck(corner.header, corner.netlist, seed),
                            corner.folder, "divider_sample")
        for level in ratios:
            key = f"ratio_{level}"
            if key not in printed:
                raise MeasureError(f"divider sample {seed}: {key} was not printed")
            ratios[level].append(printed[key])
    return {level: np.array(values) for level, values in ratios.items()}


def run_cout(corner):
    spice.run(decks.cout_deck(corner.header, corner.netlist, corner.folder), corner.folder, "cout")
    freq, traces = read_raw(corner.folder / "cout.raw", ["i(vtop)"])
    admittance = -traces["i(vtop)"]
    fitted = fit_rational(freq, admittance, 1, 1, band=(0.1, FIT_TOP_HEAVY), name="output capacitor")
    return Banded(fitted, Table(freq, admittance), FIT_TOP_HEAVY)


def read_bands(folder, stem):
    """One core run's bands joined into the whole grid, each edge once."""
    freq, traces = read_raw(folder / f"{stem}_0.raw", CORE_TRACES)
    for band in range(1, len(decks.CORE_BANDS)):
        more_freq, more = read_raw(folder / f"{stem}_{band}.raw", CORE_TRACES)
        if not np.isclose(more_freq[0], freq[-1], rtol=1e-9):
            raise MeasureError(f"{stem}: band {band} starts at {more_freq[0]:.6g} Hz, "
                               f"not at the {freq[-1]:.6g} Hz where band {band - 1} ends")
        freq = np.concatenate([freq, more_freq[1:]])
        traces = {name: np.concatenate([traces[name], more[name][1:]]) for name in CORE_TRACES}
    return freq, traces


def run_core(corner, point, divider, noise):
    ratio = divider[point.level]["ratio"]
    current = divider[point.level]["current"]
    printed = spice.run(
        decks.core_deck(point, (ratio, current), corner.header, corner.netlist, corner.folder, noise),
        corner.folder, f"core_{point.name}")
    for key in ("op_fb", "op_vref", "op_vg", "op_vout"):
        if key not in printed:
            raise MeasureError(f"core {point.name}: {key} was not printed")

    folder = corner.folder
    freq, out = read_bands(folder, f"{point.name}_out")
    _, sup = read_bands(folder, f"{point.name}_sup")
    _, fb = read_bands(folder, f"{point.name}_fb")

    # Sign conventions: i(vhold) is the current that the node sends into the
    # held source, i(vfb) the current that FB sends into its source.
    gain = fb["v(xcore.vg)"]
    gm = -fb["i(vhold)"] / gain
    eps = 1 - sup["v(xcore.vg)"]
    y_dd = sup["i(vhold)"] - gm * eps
    y_out = -out["i(vhold)"]
    y_in = -fb["i(vfb)"]
    i_fd = sup["i(vfb)"]

    # The amplifier and pass array are fitted up to a little above the range's
    # crossover band. The supply paths and everything above the band are used
    # as simulated.
    top = FIT_TOP_HEAVY if point.heavy else FIT_TOP_LIGHT
    band = (0.1, top)
    name = point.name

    def fitted(response, orders, label):
        found = fit_first(freq, response, orders, band, f"{name} {label}")
        return Banded(found, Table(freq, response), top)

    blocks = {
        "gain": fitted(gain, [(2, 4), (3, 4), (3, 5), (4, 5), (2, 3), (5, 6)], "amplifier gain"),
        "gm": fitted(gm, [(0, 1), (1, 1), (2, 2), (2, 3)], "pass gm"),
        "y_dd": fitted(y_dd, [(1, 1), (2, 2), (2, 3), (3, 3)], "pass supply admittance"),
        "y_out": fitted(y_out, [(1, 1), (2, 2), (2, 3), (3, 3)], "core output admittance"),
        "eps": Table(freq, eps),
        "y_in": Table(freq, y_in),
        "i_fd": Table(freq, i_fd),
    }
    result = {"printed": printed, "blocks": blocks}
    if noise:
        noise_freq, spectrum = read_raw(folder / f"{point.name}_noise.raw", ["inoise_spectrum"])
        result["noise"] = (noise_freq, np.abs(spectrum["inoise_spectrum"]))
    return result


def run_psrr(corner, level):
    spice.run(decks.psrr_deck(level, corner.header, corner.netlist, corner.folder),
              corner.folder, f"psrr_{level}")
    freq, traces = read_raw(corner.folder / f"psrr_{level}.raw", ["v(vdd)", "v(vout)"])
    rejection = traces["v(vdd)"] / traces["v(vout)"]
    return 20 * math.log10(abs(value_at(freq, rejection, 1e5)))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def build_loop(point, core, divider, cout):
    level = divider[point.level]
    blocks = core["blocks"]
    return Loop(
        beta=level["ratio"],
        setting=point.setting,
        gain=blocks["gain"],
        eps=blocks["eps"],
        gm=blocks["gm"],
        y_dd=blocks["y_dd"],
        y_out=blocks["y_out"],
        y_in=blocks["y_in"],
        i_fd=blocks["i_fd"],
        g_div=level["current"] / core["printed"]["op_vout"],
        tap=level["tap"],
        v_div=level["supply"],
        y_cout=cout,
    )


def device_area(device):
    """Total W and L in metres of one device of spice/wr_ota.spice, its drawn halves summed."""
    text = (decks.ROOT / "spice" / "wr_ota.spice").read_text()
    sizes = re.findall(rf"^{device}[ab]?\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, re.MULTILINE)
    if not sizes:
        raise MeasureError(f"no device {device} in spice/wr_ota.spice")
    lengths = {length for _, length in sizes}
    if len(lengths) != 1:
        raise MeasureError(f"the halves of {device} in spice/wr_ota.spice differ in length")
    return sum(float(width) for width, _ in sizes) * 1e-6, float(lengths.pop()) * 1e-6


def pmos_vt_coefficient():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    match = re.search(r"sg13g2_lv_pmos_delvto_mm\s*=\s*([\d.eE+-]+)", path.read_text())
    if not match:
        raise MeasureError(f"no PMOS threshold mismatch coefficient in {path}")
    return float(match.group(1))


def fit_corner(corner):
    """Block runs and the loop at each operating point."""
    divider = run_divider(corner)
    cout = run_cout(corner)
    cores = {
        point.name: run_core(corner, point, divider, noise=point in (decks.HEAVY_400, decks.LIGHT_DRIVER))
        for point in decks.POINTS
    }
    loops = {point.name: build_loop(point, cores[point.name], divider, cout) for point in decks.POINTS}
    return divider, cout, cores, loops


def figures(corner):
    """Every printed figure of the model at one corner, and the fit record."""
    divider, cout, cores, loops = fit_corner(corner)
    samples = run_divider_mismatch(corner)
    transistor = {level: run_psrr(corner, level) for level in (0, 4)}

    out = {}

    # Supply rejection at 100 kHz against the transistors
    heavy = {0: decks.HEAVY_400, 4: decks.HEAVY_600}
    model_psrr = {level: float(loops[heavy[level].name].psrr_db(np.array([1e5]))[0]) for level in heavy}
    errors = {heavy[level].name: abs(model_psrr[level] - transistor[level]) for level in heavy}
    worst_setting, worst_error = worst(errors, "max")
    out["psrr_100k_error_db"] = worst_error
    for level, point in heavy.items():
        tag = "400" if level == 0 else "600"
        out[f"psrr_100k_model_{tag}_db"] = model_psrr[level]
        out[f"psrr_100k_transistor_{tag}_db"] = transistor[level]
    _, out["psrr_100k_model_db"] = worst(model_psrr, "min")
    _, out["psrr_100k_transistor_db"] = worst(transistor, "min")

    # Fitted blocks and loop figures at each point
    for point in decks.POINTS:
        loop = loops[point.name]
        core = cores[point.name]
        blocks = core["blocks"]
        tag = point.name
        gain = blocks["gain"].fitted
        poles = plain_poles(gain)
        out[f"{tag}_amp_gain_db"] = 20 * math.log10(abs(gain.dc))
        out[f"{tag}_amp_pole1_hz"] = poles[0]
        out[f"{tag}_amp_pole2_hz"] = poles[1]
        out[f"{tag}_amp_gbw_hz"] = abs(gain.dc) * poles[0]
        out[f"{tag}_amp_supply_in_db"] = 20 * math.log10(abs(1 - blocks["eps"](0.1)) / abs(gain.dc))
        out[f"{tag}_eps_100k"] = abs(blocks["eps"](1e5))
        out[f"{tag}_pass_gm_ms"] = 1e3 * blocks["gm"].dc
        out[f"{tag}_pass_gate_pole_hz"] = float(np.min(np.abs(blocks["gm"].fitted.poles_hz())))
        out[f"{tag}_pass_ro_ohm"] = 1 / blocks["y_dd"].dc
        out[f"{tag}_pass_cdd_pf"] = 1e12 * blocks["y_dd"].capacitance()
        out[f"{tag}_core_gout_ms"] = 1e3 * blocks["y_out"].dc
        out[f"{tag}_core_cout_pf"] = 1e12 * blocks["y_out"].capacitance()
        out[f"{tag}_fb_supply_cap_ff"] = 1e15 * blocks["i_fd"].capacitance()
        out[f"{tag}_z_ohm"] = abs(loop.impedance(np.array([10.0]))[0])
        out[f"{tag}_offset_mv"] = 1e3 * (core["printed"]["op_fb"] - core["printed"]["op_vref"])
        unity, margin = loop.margins()
        out[f"{tag}_fu_hz"] = unity
        out[f"{tag}_pm_deg"] = margin
        out[f"{tag}_t_100k_db"] = 20 * math.log10(abs(loop.loop_gain(np.array([1e5]))[0]))
        out[f"{tag}_add_100k_db"] = 20 * math.log10(abs(loop.supply_gain(np.array([1e5]))[0]))
        out[f"{tag}_psrr_dc_db"] = float(loop.psrr_db(np.array([10.0]))[0])
        out[f"{tag}_psrr_100k_db"] = float(loop.psrr_db(np.array([1e5]))[0])
        out[f"{tag}_psrr_1m_db"] = float(loop.psrr_db(np.array([1e6]))[0])
        out[f"{tag}_fit_worst_db"] = max(blocks[key].error_db for key in ("gain", "gm", "y_dd", "y_out"))

    # Light loop at no load and 400 mV beside its output pole, in kHz
    light_loop = loops[decks.LIGHT_NOLOAD.name]
    light = light_loop.margins()
    grid = np.logspace(0, 9, 2000)
    out["light_fu_khz"] = light[0] / 1e3
    out["light_pm_deg"] = light[1]
    out["light_pole_khz"] = pole_frequency(grid, light_loop.impedance(grid)) / 1e3

    # Divider ratio, spread and output capacitor
    for level in (0, 4):
        tag = "400" if level == 0 else "600"
        exact = 0.2 / (0.4 + 0.05 * level)
        out[f"divider_{tag}_ratio_error_pct"] = 100 * (divider[level]["ratio"] / exact - 1)
        out[f"divider_{tag}_sigma_pct"] = 100 * np.std(samples[level], ddof=1) / np.mean(samples[level])
        out[f"divider_{tag}_current_ua"] = 1e6 * divider[level]["current"]
    out["cout_pf"] = 1e12 * cout.capacitance()

    # Load regulation, heavy range, from the 10 mA point at 400 mV
    out["loadreg_mv"] = 1e3 * loops[decks.HEAVY_400.name].load_regulation(LOAD_STEP)

    # Input pair's share of the random offset
    width, length = device_area("XP1H")
    out["offset_pair_sigma_mv"] = 1e3 * math.sqrt(2) * pelgrom_sigma(pmos_vt_coefficient(), width, length)

    # Output noise, estimated from .noise
    for point in (decks.HEAVY_400, decks.LIGHT_DRIVER):
        freq, amplifier = cores[point.name]["noise"]
        div_freq, div_noise = divider[point.level]["noise"]
        divider_density = np.interp(freq, div_freq, div_noise)
        density = loops[point.name].output_noise(freq, amplifier, divider_density)
        out[f"{point.name}_noise_est_uvrms"] = 1e6 * integrated_rms(freq, density, *NOISE_BAND)
        out[f"{point.name}_noise_est_100k_nv"] = 1e9 * float(np.interp(1e5, freq, density))

    record = {
        "corner": corner.name,
        "worst_setting": worst_setting,
        "figures": out,
        "points": {
            point.name: {
                "beta": loops[point.name].beta,
                "g_div": loops[point.name].g_div,
                "setting": point.setting,
                "blocks": {name: block_record(block) for name, block in cores[point.name]["blocks"].items()},
                "tap": block_record(divider[point.level]["tap"]),
                "v_div": block_record(divider[point.level]["supply"]),
            }
            for point in decks.POINTS
        },
        "cout": block_record(cout),
    }
    return out, record


def plain_poles(fitted, doublet=0.1):
    """Pole frequencies, rising, less those that a zero within 10 % cancels."""
    zeros = np.abs(fitted.zeros_hz())
    kept = [abs(pole) for pole in fitted.poles_hz()
            if not np.any(np.abs(zeros - abs(pole)) < doublet * abs(pole))]
    if len(kept) < 2:
        raise MeasureError("the amplifier fit has fewer than two plain poles")
    return np.sort(kept)


def block_record(block):
    if isinstance(block, Table):
        return {"table_hz": block.freq.tolist(), "real": block.response.real.tolist(),
                "imag": block.response.imag.tolist()}
    fitted = block.fitted
    return {"numerator": fitted.numerator.tolist(), "denominator": fitted.denominator.tolist(),
            "error_db": fitted.error_db, "error_deg": fitted.error_deg, "top_hz": block.top,
            "table_hz": block.table.freq.tolist(), "real": block.table.response.real.tolist(),
            "imag": block.table.response.imag.tolist()}


def main():
    try:
        corner = Corner()
        out, record = figures(corner)
    except (MeasureError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (corner.folder / "fit.json").write_text(json.dumps(record, indent=1))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
