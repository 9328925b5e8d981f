# ------------------------------------------------------------------------------
# report.py -- tables of the fit and of the ripple prediction
# ------------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

import numpy as np

from .decks import POINTS
from .measure import MeasureError, read_raw

# Window of a system bench waveform read after its start, and its line grid
SETTLED_START = 0.5e-6
LINE_START = 1.0e-6
LINE_STOP = 2.0e-6
LINE_STEP = 10e-12

# Figure, label and unit of the per-point table
POINT_ROWS = [
    ("amp_gain_db", "amplifier DC gain", "dB"),
    ("amp_pole1_hz", "amplifier first pole", "Hz"),
    ("amp_gbw_hz", "amplifier gain-bandwidth", "Hz"),
    ("amp_pole2_hz", "amplifier second pole", "Hz"),
    ("amp_supply_in_db", "amplifier supply gain, input-referred", "dB"),
    ("eps_100k", "unfollowed share of VDD at VG, 100 kHz", ""),
    ("pass_gm_ms", "pass array gm", "mS"),
    ("pass_ro_ohm", "pass array r_o", "ohm"),
    ("pass_cdd_pf", "pass array VDD-VOUT capacitance", "pF"),
    ("pass_gate_pole_hz", "pass gate pole", "Hz"),
    ("core_gout_ms", "core and sink output conductance", "mS"),
    ("core_cout_pf", "core and sink output capacitance", "pF"),
    ("fb_supply_cap_ff", "VDD to FB capacitance in the core", "fF"),
    ("z_ohm", "output node impedance Z at 10 Hz", "ohm"),
    ("offset_mv", "systematic input offset", "mV"),
    ("fu_hz", "loop crossover", "Hz"),
    ("pm_deg", "phase margin", "deg"),
    ("t_100k_db", "loop gain at 100 kHz", "dB"),
    ("add_100k_db", "open-loop supply gain at 100 kHz", "dB"),
    ("psrr_dc_db", "PSRR at 10 Hz", "dB"),
    ("psrr_100k_db", "PSRR at 100 kHz", "dB"),
    ("psrr_1m_db", "PSRR at 1 MHz", "dB"),
    ("fit_worst_db", "worst fit error in band", "dB"),
]


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the bench has not run")
    return json.loads(path.read_text())


def model_table(record):
    figures = record["figures"]
    names = [point.name for point in POINTS]
    lines = [f"Model fit at {record['corner']} (block runs on the extracted core)", ""]
    lines.append(f"{'figure':<42}{'unit':<6}" + "".join(f"{name:>16}" for name in names))
    for key, label, unit in POINT_ROWS:
        values = "".join(f"{figures[f'{name}_{key}']:>16.4g}" for name in names)
        lines.append(f"{label:<42}{unit:<6}{values}")
    lines.append("")
    for key, value in figures.items():
        if not any(key.startswith(name + "_") for name in names) or "noise" in key:
            lines.append(f"{key:<42}{value:>12.5g}")
    return "\n".join(lines)


def system_figures(log):
    """vmin, vmax, vddmin and vddmax that the system bench measured."""
    text = Path(log).read_text()
    found = {}
    for name in ("vmin", "vmax", "vddmin", "vddmax"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{log}: no {name}")
        found[name] = float(match.group(1))
    return found


def system_wave(raw):
    """Settled peak to peak and the 25 and 100 MHz lines of a system bench VOUT.

    The lines are taken over 1 to 2 us, 25 periods of the aggressor's pattern.
    """
    time, traces = read_raw(raw, ["v(vout)"])
    vout = traces["v(vout)"].real
    settled = vout[time >= SETTLED_START]
    if settled.size < 100 or time[-1] < LINE_STOP * (1 - 1e-6):
        raise MeasureError(f"{raw}: the run does not reach {LINE_STOP * 1e6:g} us")
    grid = LINE_START + LINE_STEP * np.arange(int(round((LINE_STOP - LINE_START) / LINE_STEP)))
    samples = np.interp(grid, time, vout)
    coefficients = np.fft.rfft(samples - samples.mean()) / samples.size
    freq = np.fft.rfftfreq(samples.size, LINE_STEP)
    lines = {mhz: 2 * abs(coefficients[np.argmin(abs(freq - mhz * 1e6))]) for mhz in (25, 100)}
    return np.ptp(settled), lines


def model_line(record, name, mhz):
    freq = np.array(record["freq"])
    index = int(np.argmin(abs(freq - mhz * 1e6)))
    return 2 * record["ranges"][name]["vout"][index]


def ripple_table(record, system, wave=None):
    figures = record["figures"]
    transistor_pp = 1e3 * (system["vmax"] - system["vmin"])
    transistor_vdd = 1e3 * (system["vddmax"] - system["vddmin"])
    rows = [
        ("VDD ripple, peak to peak", "mV", f"{figures['vdd_pp_mv']:.2f}", f"{transistor_vdd:.2f}"),
        ("VOUT ripple from the aggressor, light, 2 mA", "uV", f"{figures['light_agg_pp_uv']:.1f}", ""),
        ("VOUT ripple from the aggressor, heavy, 10 mA", "uV", f"{figures['heavy_agg_pp_uv']:.1f}", ""),
        ("VOUT ripple from the driver, light", "mV", f"{figures['light_driver_pp_mv']:.3f}", ""),
        ("VOUT ripple, aggressor and driver, light", "mV", f"{figures['light_total_pp_mv']:.3f}",
         f"{transistor_pp:.3f}"),
    ]
    if wave is not None:
        settled, lines = wave
        rows.append(("VOUT ripple, system bench after 0.5 us", "mV", "", f"{1e3 * settled:.3f}"))
        for mhz in (25, 100):
            rows.append((f"VOUT line at {mhz} MHz, aggressor, light", "uV",
                         f"{1e6 * model_line(record, 'light', mhz):.1f}", f"{1e6 * lines[mhz]:.1f}"))
    for name, label in (("light", "light, 2 mA"), ("heavy", "heavy, 10 mA")):
        for mhz in (1, 25, 100):
            rows.append((f"PSRR at {mhz} MHz, {label}", "dB", f"{figures[f'{name}_psrr_{mhz}m_db']:.1f}",
                         f"{figures[f'{name}_psrr_{mhz}m_transistor_db']:.1f}"))
    lines = [f"Ripple from {record['agg']} at {record['corner']}: model against transistors", "",
             "Transistor ripple is the system bench's VOUT and VDD peak to peak over its whole 2 us run;",
             "transistor PSRR is the whole regulator's AC run in the ripple bench.", ""]
    lines.append(f"{'figure':<48}{'unit':<6}{'model':>10}{'transistor':>12}")
    for label, unit, model, transistor in rows:
        lines.append(f"{label:<48}{unit:<6}{model:>10}{transistor:>12}")
    return "\n".join(lines)


def ripple_plot(record, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (spectrum, time) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    # Lines of the spectrum only, up to the top of the AC runs
    freq = [value / 1e6 for value in record["freq"]]
    vdd = record["vdd"]
    floor = 1e-4 * max(vdd)
    lines = [index for index, value in enumerate(vdd) if value > floor]
    spectrum.semilogy([freq[index] for index in lines], [1e3 * vdd[index] for index in lines], "o",
                      label="VDD (mV)")
    for marker, (name, data) in zip("sd", record["ranges"].items()):
        spectrum.semilogy([freq[index] for index in lines], [1e6 * data["vout"][index] for index in lines],
                          marker, label=f"VOUT, {name} (uV)")
    spectrum.set_xlabel("frequency (MHz)")
    spectrum.set_ylabel("line amplitude")
    spectrum.set_title(f"{record['agg']} at {record['corner']} (model)")
    spectrum.legend()
    spectrum.grid(True, which="both", alpha=0.3)

    driver = record["driver"]
    time.plot(driver["time_ns"], driver["total_mv"], label="aggressor and driver, light (model)")
    time.plot(driver["time_ns"], driver["wave_mv"], label="driver alone, light (model)", alpha=0.7)
    time.set_xlabel("time (ns)")
    time.set_ylabel("VOUT ripple (mV)")
    time.legend()
    time.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv):
    try:
        if argv[:1] == ["model"] and len(argv) == 2:
            print(model_table(read_figures(argv[1])))
        elif argv[:1] == ["ripple"] and len(argv) in (4, 5):
            record = read_figures(argv[1])
            wave = system_wave(argv[4]) if len(argv) == 5 else None
            print(ripple_table(record, system_figures(argv[2]), wave))
            ripple_plot(record, argv[3])
            print(f"\nplot: {argv[3]}")
        else:
            print("usage: python -m model.report model FIT.json | ripple RIPPLE.json SYSTEM.log PLOT.png [SYSTEM.raw]",
                  file=sys.stderr)
            return 2
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
