# ------------------------------------------------------------------------------
# decks.py -- ngspice block decks of the model fit
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    """One operating point of the block runs: range, load and level."""

    name: str
    heavy: int
    iload: float
    level: int

    @property
    def setting(self):
        return 0.4 + 0.05 * self.level


HEAVY_400 = Point("heavy_10m_400", 1, 10e-3, 0)
HEAVY_600 = Point("heavy_10m_600", 1, 10e-3, 4)
LIGHT_NOLOAD = Point("light_0_400", 0, 0.0, 0)
LIGHT_DRIVER = Point("light_2m_400", 0, 2e-3, 0)

POINTS = (HEAVY_400, HEAVY_600, LIGHT_NOLOAD, LIGHT_DRIVER)

# Frequency grid of every AC run, ten points a decade
AC_GRID = "dec 10 0.1 1g"

# The same grid in three bands for the core runs, each with the hold and
# drive capacitance that stays between 63 S and 0.63 MS across it
CORE_BANDS = (("0.1", "1k", "100"), ("1k", "10meg", "10m"), ("10meg", "1g", "1u"))


def _head(title, header, netlist, extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines) + "\n"


def _pins(heavy):
    # Control lines high sit on the VDD node, as the decoder's outputs do, so
    # that the switches' gates carry the supply ripple in the AC runs.
    ranges = {"hv": heavy, "hvb": 1 - heavy}
    lines = ["VON   on    vdd  0", "VONB  onb   0    0"]
    for name, state in ranges.items():
        lines.append(f"V{name.upper():<4} {name:<5} {'vdd ' if state else '0   '} 0")
    controls = "\n".join(lines)
    return f"""
* Bench reference, bench current and static controls
VREFS refs  0    0.2
RREF  refs  vref 10k
IBS   0     ibias 10u
RIBS  ibias 0    10meg
{controls}
"""


def _control(body):
    return f"""
.control
set num_threads=1
{body}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Amplifier and pass array
# ------------------------------------------------------------------------------


def core_deck(point, divider, header, netlist, folder, noise=False):
    """The drawn core at one point, VOUT held in AC only.

    At DC the loop is closed through an exact divider ratio and a 1 GH choke,
    so the operating point is the regulator's own, and a current source draws
    the divider's current. In AC the choke is open, CIN brings VFB onto FB
    and CHOLD ties VOUT to VHOLD, so every AC run sees the amplifier open
    from FB and the output held. Three AC runs drive VOUT, VDD and FB in
    turn, each in the bands of CORE_BANDS, where both capacitors hold from
    63 S up. One 100 F hold across the whole grid left VG's answer to FB as
    rounding noise above 100 MHz. VOUT and FB start the operating point's
    Newton search at the setting (.nodeset), which only the first iterations
    use: without it a light point with a mis-sized tail leg failed gmin and
    source stepping at ss_1v08_m40, and the transient fallback ended with
    VOUT near zero.
    """
    tag = point.name
    ratio, current = divider
    noise_run = f"""
noise v(xcore.vg) VFB dec 10 10 10meg
setplot previous
write {folder}/{tag}_noise.raw inoise_spectrum onoise_spectrum
""" if noise else ""
    sweeps = []
    for drive, trace in (("VHOLD", "out"), ("VDD", "sup"), ("VFB", "fb")):
        sweeps.append(f"alter {drive} ac = 1")
        for band, (start, stop, farad) in enumerate(CORE_BANDS):
            sweeps += [f"alter CHOLD = {farad}", f"alter CIN = {farad}",
                       f"ac dec 10 {start} {stop}",
                       f"write {folder}/{tag}_{trace}_{band}.raw v(xcore.vg) i(vhold) i(vfb)"]
        sweeps.append(f"alter {drive} ac = 0")
    sweeps += ["alter CHOLD = 100", "alter CIN = 100"]
    sweep_lines = "\n".join(sweeps)
    body = f"""
op
let op_fb = v(fb)
let op_vref = v(vref)
let op_vg = v(xcore.vg)
let op_vout = v(vout)
print op_fb op_vref op_vg op_vout

{sweep_lines}
{noise_run}"""
    return (
        _head(f"wavrail model: drawn core at {tag}", header, netlist,
              ["benches/lib/wr_sink.spice"])
        + _pins(point.heavy)
        + f"""
* Supply, core and load
VDD   vdd   0    {{vdd}} ac 0
XBIAS vdd 0 ibias tlref thref on onb hv hvb wr_bias
XCORE vdd 0 vref fb vout ibias tlref thref on onb hv hvb wr_core
XLOAD vout 0 wr_sink iload={point.iload}
IDIV  vout  0    {current}

* Output held in AC
CHOLD vout  hold 100
VHOLD hold  0    dc 0 ac 0

* Feedback at DC only
BSV   fbs   0    v = {ratio}*v(vout)
LSV   fbs   fb   1e9
CIN   fbin  fb   100
VFB   fbin  0    dc 0 ac 0

* Newton search started at the setting
.nodeset v(vout)={point.setting} v(fb)={ratio*point.setting}
"""
        + _control(body)
    )


# ------------------------------------------------------------------------------
# Divider and output capacitor
# ------------------------------------------------------------------------------


def divider_deck(header, netlist, folder):
    """Tap ratio, current, tap impedance, supply coupling and noise at FB."""
    lines = []
    for level in (0, 4):
        setting = 0.4 + 0.05 * level
        for sel in range(5):
            on = sel == level
            lines.append(f"alter ESEL{sel} gain = {1 if on else 0}")
            lines.append(f"alter ESELB{sel} gain = {0 if on else 1}")
        lines += [
            f"alter VTOP dc = {setting}",
            "op",
            f"let ratio_{level} = v(fb)/v(top)",
            f"let current_{level} = -i(vtop)",
            f"print ratio_{level} current_{level}",
            "alter VDD ac = 1",
            f"ac {AC_GRID}",
            f"write {folder}/divider_supply_{level}.raw v(fb)",
            "alter VDD ac = 0",
            "alter IFB ac = 1",
            f"ac {AC_GRID}",
            f"write {folder}/divider_tap_{level}.raw v(fb)",
            "alter IFB ac = 0",
            "noise v(fb) VTOP dec 10 10 10meg",
            "setplot previous",
            f"write {folder}/divider_noise_{level}.raw onoise_spectrum",
            "setplot const",
        ]
    body = "\n".join(lines)

    # The select lines follow the VDD node, as the decoder's outputs do
    selects = "\n".join(
        f"ESEL{sel}  sel{sel}  0 vdd 0 0\nESELB{sel} selb{sel} 0 vdd 0 1" for sel in range(5)
    )
    return (
        _head("wavrail model: divider", header, netlist)
        + f"""
VDD   vdd   0    {{vdd}} ac 0
VTOP  top   0    0.4 ac 0
IFB   0     fb   dc 0 ac 0
{selects}
XDIV  top fb sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider
"""
        + _control(body)
    )


def cout_deck(header, netlist, folder):
    """The output capacitor driven from an AC source."""
    body = f"""
ac {AC_GRID}
write {folder}/cout.raw i(vtop)
"""
    return (
        _head("wavrail model: output capacitor", header, netlist)
        + """
VTOP  top   0    0.5 ac 1
XCOUT top 0 wr_cout
"""
        + _control(body)
    )


# ------------------------------------------------------------------------------
# Transistor supply rejection
# ------------------------------------------------------------------------------


def psrr_deck(level, header, netlist, folder, heavy=1, iload=10e-3, grid="dec 20 10k 1meg", tag=None):
    """The psrr bench's case on the whole regulator: by default heavy, 10 mA."""
    tag = tag or f"psrr_{level}"
    idrop = iload + 3e-3 * heavy
    body = f"""
ac {grid}
write {folder}/{tag}.raw v(vdd) v(vout)
"""
    return (
        _head(f"wavrail model: transistor supply rejection, {tag}", header,
              netlist, ["spice/wavrail.spice", "benches/lib/wr_pins.spice",
                        "benches/lib/wr_sink.spice", "benches/lib/wr_agg.spice"])
        + f"""
VSRC  src   0    {{vdd + 0.2*{idrop}}} ac 1
XSUP  src vdd 0 wr_supply
XPINS vdd 0 en rng l0 l1 l2 vref ibias wr_pins heavy={heavy} level={level}
XDUT  vdd 0 vout vref ibias en rng l0 l1 l2 wavrail
XLOAD vout 0 wr_sink iload={iload}
"""
        + _control(body)
    )


# ------------------------------------------------------------------------------
# Aggressor
# ------------------------------------------------------------------------------


def aggressor_deck(agg, header, netlist, stdcells, folder, stop_ns, step_ps):
    """The aggressor alone on its supply network, its own current saved."""
    body = f"""
tran {step_ps}p {stop_ns}n
write {folder}/agg_{agg}.raw v(vdd) i(vprobe)
"""
    return (
        _head(f"wavrail model: {agg} aggressor on its supply", header, netlist,
              ["benches/lib/wr_agg.spice"])
        + f""".include {stdcells}
VSRC  src   0    {{vdd + 0.2*3m}}
XSUP  src vdd 0 wr_supply
VPROBE vdd  vagg 0
VCLK  clks  0    PULSE(0 {{vdd}} 1n 50p 50p 4.95n 10n)
RCLK  clks  clk  100
XAGG  vagg 0 clk wr_agg_{agg}
"""
        + _control(body)
    )


def supply_deck(header, netlist, folder):
    """Impedance of the supply network seen from the VDD node."""
    body = f"""
ac {AC_GRID}
write {folder}/supply.raw v(vdd)
"""
    return (
        _head("wavrail model: supply network impedance", header, netlist,
              ["benches/lib/wr_agg.spice"])
        + """
VSRC  src   0    {vdd}
XSUP  src vdd 0 wr_supply
IAC   0     vdd  dc 0 ac 1
"""
        + _control(body)
    )


def divider_sample_deck(header, netlist, seed):
    """Tap ratios of one mismatch sample, the kit's mismatch models on."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib\s+\S+\s+)(\w+)\s*$", _mismatch_section, text, flags=re.MULTILINE)
    text = re.sub(r"seed=\d+", f"seed={seed}", text)
    if "seed=" not in text:
        text += f".option seed={seed}\n"
    selects = "\n".join(
        f"ESEL{sel}  sel{sel}  0 vdd 0 0\nESELB{sel} selb{sel} 0 vdd 0 1" for sel in range(5)
    )
    lines = []
    for level in (0, 4):
        for sel in range(5):
            lines.append(f"alter ESEL{sel} gain = {1 if sel == level else 0}")
            lines.append(f"alter ESELB{sel} gain = {0 if sel == level else 1}")
        lines += ["op", f"let ratio_{level} = v(fb)/v(top)", f"print ratio_{level}"]
    body = "\n".join(lines)
    return (
        f"* wavrail model: divider mismatch sample {seed}\n{text}\n.include {netlist}\n"
        + f"""
VDD   vdd   0    {{vdd}}
VTOP  top   0    0.5
{selects}
XDIV  top fb sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vdd 0 wr_divider
"""
        + _control(body)
    )


def _mismatch_section(match):
    section = match.group(2)
    if section.endswith("_mismatch") or not re.match(r"(mos|res)_", section):
        return match.group(0)
    return f"{match.group(1)}{section}_mismatch"


def driver_deck(header, netlist, stdcells, folder, setting, stop_ns, step_ps):
    """The serial driver alone on a held output, its VDRV current saved."""
    body = f"""
tran {step_ps}p {stop_ns}n
write {folder}/driver.raw i(vdrv)
"""
    return (
        _head("wavrail model: serial driver on a held output", header, netlist,
              ["benches/lib/wr_txdrv.spice", "benches/lib/wr_prbs.spice"])
        + f""".include {stdcells}
VDD   vdd   0    {{vdd}}
VDRV  drv   0    {setting}
XPAT  data 0 wr_prbs
XTX   drv vdd 0 data wr_txdrv
"""
        + _control(body)
    )
