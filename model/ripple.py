# ------------------------------------------------------------------------------
# ripple.py -- output ripple from a logic aggressor, model prediction
# ------------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, spice
from .bench import Corner, fit_corner
from .fit import FitError, Table
from .measure import MeasureError, read_raw

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Aggressor run: settle, then four periods of the 25 MHz counter pattern
AGG_STEP_PS = 10
AGG_SETTLE_NS = 90
AGG_RECORD_NS = 160

# Driver run: the system bench's 2 us of PRBS7
DRIVER_STEP_PS = 20
DRIVER_STOP_NS = 2000

RANGES = {"light": decks.LIGHT_DRIVER, "heavy": decks.HEAVY_400}

# Frequencies where the model's rejection is set beside the transistors'
CHECK_MHZ = (1, 25, 100)


# ------------------------------------------------------------------------------
# Standard cells
# ------------------------------------------------------------------------------


def stdcell_file(sources, netlist, folder):
    """The kit cells that the sources use and the netlist lacks, in one file."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    text = kit.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    wanted = set()
    for source in sources:
        wanted |= set(re.findall(r"\b(sg13g2_\w+)", (decks.ROOT / source).read_text()))
    blocks = []
    for name in sorted(wanted - defined):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise MeasureError(f"no cell {name} in {kit}")
        blocks.append(match.group(0))
    path = Path(folder) / "stdcells.spice"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------


def uniform(time, values, start, stop, step):
    """Samples on a uniform grid from start, stop excluded."""
    grid = start + step * np.arange(int(round((stop - start) / step)))
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise MeasureError("transient record does not cover the window")
    return grid, np.interp(grid, time, values)


def spectrum(values, step):
    """One-sided complex spectrum of a record taken as one period."""
    coefficients = np.fft.rfft(values - np.mean(values)) / values.size
    freq = np.fft.rfftfreq(values.size, step)
    return freq, coefficients


def waveform(coefficients, size):
    return np.fft.irfft(coefficients * size, size)


def filtered(freq, coefficients, transfer, top):
    """Spectrum times a transfer function, zero above top and at DC."""
    result = np.zeros_like(coefficients)
    inside = (freq > 0) & (freq <= top)
    result[inside] = coefficients[inside] * transfer(freq[inside])
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def aggressor_names():
    text = (decks.ROOT / "benches/lib/wr_agg.spice").read_text()
    return re.findall(r"^\.subckt\s+wr_agg_(\w+)", text, re.MULTILINE)


def run_aggressor(corner, agg, stdcells):
    stop = AGG_SETTLE_NS + AGG_RECORD_NS
    spice.run(decks.aggressor_deck(agg, corner.header, corner.netlist, stdcells, corner.folder,
                                   stop, AGG_STEP_PS), corner.folder, f"agg_{agg}")
    time, traces = read_raw(corner.folder / f"agg_{agg}.raw", ["v(vdd)", "i(vprobe)"])
    step = AGG_STEP_PS * 1e-12
    start = AGG_SETTLE_NS * 1e-9
    _, current = uniform(time, traces["i(vprobe)"], start, stop * 1e-9, step)
    _, supply = uniform(time, traces["v(vdd)"], start, stop * 1e-9, step)
    return current, supply, step


def run_supply(corner):
    spice.run(decks.supply_deck(corner.header, corner.netlist, corner.folder), corner.folder, "supply")
    freq, traces = read_raw(corner.folder / "supply.raw", ["v(vdd)"])
    return Table(freq, traces["v(vdd)"])


def run_driver(corner, stdcells, setting):
    spice.run(decks.driver_deck(corner.header, corner.netlist, stdcells, corner.folder, setting,
                                DRIVER_STOP_NS, DRIVER_STEP_PS), corner.folder, "driver")
    time, traces = read_raw(corner.folder / "driver.raw", ["i(vdrv)"])
    step = DRIVER_STEP_PS * 1e-12

    # i(vdrv) flows into the source's plus pin, so the driver's draw is its negative
    _, current = uniform(time, -traces["i(vdrv)"], 0.0, DRIVER_STOP_NS * 1e-9, step)
    return current, step


def run_transistor_psrr(corner, point):
    """Whole-regulator rejection at one point, as a function of frequency."""
    tag = f"psrr_{point.name}"
    spice.run(decks.psrr_deck(point.level, corner.header, corner.netlist, corner.folder,
                              heavy=point.heavy, iload=point.iload, grid="dec 10 100k 1g", tag=tag),
              corner.folder, tag)
    freq, traces = read_raw(corner.folder / f"{tag}.raw", ["v(vdd)", "v(vout)"])
    rejection = Table(freq, traces["v(vdd)"] / traces["v(vout)"])
    return lambda at: float(20 * np.log10(np.abs(rejection(np.array([at]))[0])))


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------


def predict(corner, agg):
    if agg not in aggressor_names():
        raise MeasureError(f"no aggressor wr_agg_{agg} in benches/lib/wr_agg.spice")
    stdcells = stdcell_file(["benches/lib/wr_agg.spice", "benches/lib/wr_txdrv.spice"],
                            corner.netlist, corner.folder)
    _, _, _, loops = fit_corner(corner)
    supply = run_supply(corner)
    current, vdd_simulated, step = run_aggressor(corner, agg, stdcells)
    driver_current, driver_step = run_driver(corner, stdcells, decks.LIGHT_DRIVER.setting)
    top = float(supply.freq[-1])

    # Supply ripple: the aggressor's current through the supply network
    freq, drawn = spectrum(current, step)
    vdd = filtered(freq, -drawn, supply, top)
    vdd_wave = waveform(vdd, current.size)

    out = {
        "vdd_pp_mv": 1e3 * np.ptp(vdd_wave),
        "vdd_simulated_pp_mv": 1e3 * np.ptp(vdd_simulated),
        "agg_current_avg_ma": 1e3 * np.mean(current),
    }
    record = {"agg": agg, "corner": corner.name, "freq": freq.tolist(),
              "vdd": np.abs(vdd).tolist(), "ranges": {}}

    # Output ripple in each range, and the driver's share in the light range
    driver_freq, driver_spectrum = spectrum(driver_current, driver_step)
    for name, point in RANGES.items():
        loop = loops[point.name]
        transistor = run_transistor_psrr(corner, point)
        for mhz in CHECK_MHZ:
            out[f"{name}_psrr_{mhz}m_transistor_db"] = transistor(mhz * 1e6)
        vout = filtered(freq, vdd, loop.supply_transfer, top)
        vout_wave = waveform(vout, current.size)
        out[f"{name}_agg_pp_uv"] = 1e6 * np.ptp(vout_wave)
        for mhz in CHECK_MHZ:
            out[f"{name}_psrr_{mhz}m_db"] = float(loop.psrr_db(np.array([mhz * 1e6]))[0])
        record["ranges"][name] = {"vout": np.abs(vout).tolist(), "time_ns": (1e9 * step * np.arange(current.size)).tolist(),
                                  "wave_uv": (1e6 * vout_wave).tolist()}
        if name == "light":
            own = filtered(driver_freq, -driver_spectrum, loop.output_impedance, top)
            own_wave = waveform(own, driver_current.size)

            # The aggressor's period tiles the driver's record
            repeats = int(np.ceil(driver_current.size * driver_step / (current.size * step)))
            tiled = np.interp(driver_step * np.arange(driver_current.size),
                              step * np.arange(current.size * repeats), np.tile(vout_wave, repeats))
            out["light_driver_pp_mv"] = 1e3 * np.ptp(own_wave)
            out["light_total_pp_mv"] = 1e3 * np.ptp(own_wave + tiled)
            record["driver"] = {"time_ns": (1e9 * driver_step * np.arange(driver_current.size)).tolist(),
                                "wave_mv": (1e3 * own_wave).tolist(),
                                "total_mv": (1e3 * (own_wave + tiled)).tolist()}
    return out, record


def main():
    agg = os.environ.get("AGG", "clk100m")
    try:
        corner = Corner()
        out, record = predict(corner, agg)
    except (MeasureError, FitError, OSError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    (corner.folder / "ripple.json").write_text(json.dumps({"figures": out, **record}))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
