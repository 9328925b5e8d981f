# ------------------------------------------------------------------------------
# measure.py -- raw files, crossings, margins and worst picks
# ------------------------------------------------------------------------------

import math

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    """A simulation result that cannot give a trustworthy number."""


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------


def read_raw(path, names):
    """Axis and the named traces of an ngspice raw file.

    Any fault in the file raises: unreadable, a trace missing, short traces,
    or a value that is not finite.
    """
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        points = raw.nPoints
        available = {name.lower(): name for name in raw.get_trace_names()}
        missing = [name for name in names if name.lower() not in available]
        waves = {name: np.asarray(raw.get_wave(available[name.lower()]))
                 for name in names if name not in missing}
        axis = np.asarray(raw.get_axis())
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error

    if missing:
        raise MeasureError(f"{path}: no trace {', '.join(missing)}")
    if points < 1:
        raise MeasureError(f"{path}: no points")
    if axis.size != points:
        raise MeasureError(f"{path}: axis has {axis.size} of {points} points")
    for name, wave in waves.items():
        if wave.size != points:
            raise MeasureError(f"{path}: {name} has {wave.size} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: {name} is not finite")
    traces = waves
    if np.iscomplexobj(axis):
        axis = axis.real
    return axis, traces


# ------------------------------------------------------------------------------
# Frequency responses
# ------------------------------------------------------------------------------


def _check_grid(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.size != response.size or freq.size < 2:
        raise MeasureError("frequency and response differ in length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency grid is not rising and positive")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response is not finite")
    return freq, response


def value_at(freq, response, f0):
    """Response at f0, interpolated in log frequency on magnitude and phase."""
    freq, response = _check_grid(freq, response)
    # grid ends carry rounding from the simulator
    if not freq[0] * (1 - 1e-9) <= f0 <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    f0 = min(max(f0, freq[0]), freq[-1])
    logf = np.log10(freq)
    magnitude = np.interp(math.log10(f0), logf, np.log(np.abs(response)))
    phase = np.interp(math.log10(f0), logf, np.unwrap(np.angle(response)))
    return complex(np.exp(magnitude + 1j * phase))


def falling_crossing(freq, magnitude, level):
    """First frequency where magnitude falls through level, log interpolated."""
    freq, magnitude = _check_grid(freq, magnitude)
    magnitude = np.abs(magnitude)
    above = magnitude >= level
    for index in range(1, freq.size):
        if above[index - 1] and not above[index]:
            low, high = magnitude[index - 1], magnitude[index]
            share = math.log(low / level) / math.log(low / high)
            logf = math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1])
            return 10**logf
    raise MeasureError(f"magnitude never falls through {level:g}")


def crossover(freq, loop):
    """Unity-gain crossover and phase margin of a loop gain T (negative feedback)."""
    freq, loop = _check_grid(freq, loop)
    if abs(loop[0]) <= 1:
        raise MeasureError("loop gain starts below unity")
    unity = falling_crossing(freq, np.abs(loop), 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = np.interp(math.log10(unity), np.log10(freq), phase)

    # The loop gain of negative feedback starts near 0 deg, so the margin is its
    # distance from -180 after the low-frequency phase is brought into
    # (-180, 180]. A start further than 90 deg from 0 is positive feedback or a
    # swapped sign, whose crossover would give a meaningless margin.
    start = phase[0]
    offset = 360.0 * round(start / 360.0)
    if abs(start - offset) > 90.0:
        raise MeasureError(f"loop phase starts at {start - offset:.1f} deg, not near 0: positive feedback")
    return unity, 180.0 + (phase_at - offset)


def pole_frequency(freq, response):
    """-3 dB frequency of a low-pass response, against its first point."""
    freq, response = _check_grid(freq, response)
    reference = abs(response[0])
    if reference == 0:
        raise MeasureError("response is zero at the first point")
    return falling_crossing(freq, np.abs(response) / reference, 1 / math.sqrt(2))


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------


def worst(values, pick):
    """Name and value of the worst entry: pick 'min' or 'max'."""
    if pick not in ("min", "max"):
        raise MeasureError(f"unknown pick {pick!r}")
    if not values:
        raise MeasureError("nothing to pick from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    chooser = min if pick == "min" else max
    name = chooser(values, key=values.get)
    return name, values[name]
