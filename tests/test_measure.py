# ------------------------------------------------------------------------------
# test_measure.py -- known answers for the model's measurement code
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import spice
from model.fit import FitError, fit_rational
from model.measure import MeasureError, crossover, pole_frequency, read_raw, value_at, worst

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """A fresh ngspice raw file of the known RC; ngspice must be there."""
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text((CASES / "rc_1k_1n.sp").read_text())
    subprocess.run(["ngspice", "-b", "rc.sp"], check=True, capture_output=True, cwd=folder)
    return folder / "rc_1k_1n.raw"


# ------------------------------------------------------------------------------
# Two-pole loop
# ------------------------------------------------------------------------------

# T(s) = A0 / ((1 + s/w1)(1 + s/w2)), A0 = 1000, poles at 1 kHz and 1 MHz.
# |T| = 1 is a quadratic in f^2, and the margin is 180 - atan(f/f1) - atan(f/f2).
GAIN = 1000.0
POLE1 = 1e3
POLE2 = 1e6


def two_pole(freq):
    s = 2j * np.pi * freq
    return GAIN / ((1 + s / (2 * np.pi * POLE1)) * (1 + s / (2 * np.pi * POLE2)))


def closed_form():
    # |T|^2 = 1: (1 + u/f1^2)(1 + u/f2^2) = A0^2 with u = f^2
    a = 1 / (POLE1**2 * POLE2**2)
    b = 1 / POLE1**2 + 1 / POLE2**2
    c = 1 - GAIN**2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(unity / POLE1) + math.atan(unity / POLE2))
    return unity, margin


def test_two_pole_crossover_and_margin():
    freq = np.logspace(0, 9, 901)
    unity, margin = crossover(freq, two_pole(freq))
    expected_unity, expected_margin = closed_form()
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)

    # about 786 kHz and 52 deg: a factor of 2 in gain moves both well past the tolerance
    assert 7.5e5 < unity < 8.2e5
    assert 50 < margin < 54


def test_two_pole_doubled_gain_is_seen():
    freq = np.logspace(0, 9, 901)
    unity, margin = crossover(freq, 2 * two_pole(freq))
    expected_unity, expected_margin = closed_form()
    assert unity > 1.3 * expected_unity
    assert margin < expected_margin - 8


def test_two_pole_with_reversed_sign_is_rejected():
    # -T starts at 180 deg and still crosses unity near 786 kHz
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError, match="positive feedback"):
        crossover(freq, -two_pole(freq))


def test_loop_that_never_crosses_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        crossover(freq, two_pole(freq))


def test_fit_recovers_two_poles():
    freq = np.logspace(0, 8, 81)
    fitted = fit_rational(freq, two_pole(freq), 0, 2)
    poles = np.sort(np.abs(fitted.poles_hz()))
    assert fitted.dc == pytest.approx(GAIN, rel=1e-6)
    assert poles[0] == pytest.approx(POLE1, rel=1e-4)
    assert poles[1] == pytest.approx(POLE2, rel=1e-4)


def test_fit_of_too_low_an_order_fails():
    freq = np.logspace(0, 8, 81)
    with pytest.raises(FitError):
        fit_rational(freq, two_pole(freq), 0, 1)


# ------------------------------------------------------------------------------
# RC low pass
# ------------------------------------------------------------------------------

# 1 kohm and 1 nF: f = 1/(2 pi R C) = 159.155 kHz


def test_rc_pole_from_closed_form():
    freq = np.logspace(3, 7, 401)
    response = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert pole_frequency(freq, response) == pytest.approx(159154.9, rel=1e-3)


def test_rc_pole_from_ngspice_raw(rc_raw):
    freq, traces = read_raw(rc_raw, ["v(out)"])
    assert freq.size == 51
    assert pole_frequency(freq, traces["v(out)"]) == pytest.approx(159154.9, rel=5e-3)
    assert abs(value_at(freq, traces["v(out)"], 159154.9)) == pytest.approx(1 / math.sqrt(2), rel=5e-3)


def test_value_outside_grid_fails():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError):
        value_at(freq, np.ones(41), 10.0)


# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("values", [{"a": 2.5, "b": -1.0, "c": 7.0}, {"c": 7.0, "b": -1.0, "a": 2.5}])
def test_worst_min_in_both_orders(values):
    assert worst(values, "min") == ("b", -1.0)


@pytest.mark.parametrize("values", [{"a": 2.5, "b": -1.0, "c": 7.0}, {"c": 7.0, "b": -1.0, "a": 2.5}])
def test_worst_max_in_both_orders(values):
    assert worst(values, "max") == ("c", 7.0)


def test_worst_of_two_settings_both_orders():
    assert worst({"400": 0.8, "600": 2.9}, "max") == ("600", 2.9)
    assert worst({"600": 2.9, "400": 0.8}, "max") == ("600", 2.9)


def test_worst_rejects_missing_values():
    with pytest.raises(MeasureError):
        worst({}, "max")
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": float("nan")}, "min")
    with pytest.raises(MeasureError):
        worst({"a": 1.0}, "mean")


# ------------------------------------------------------------------------------
# Broken raw files
# ------------------------------------------------------------------------------


def test_truncated_raw_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    for keep in (len(data) - 8, len(data) // 2, len(data) - 16 * 2 * 3):
        broken = tmp_path / f"cut_{keep}.raw"
        broken.write_bytes(data[:keep])
        with pytest.raises(MeasureError):
            read_raw(broken, ["v(out)"])


def test_garbled_and_missing_raw_fail(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nthis is no raw file\n")
    with pytest.raises(MeasureError):
        read_raw(garbled, ["v(out)"])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw", ["v(out)"])


def test_missing_trace_fails(rc_raw):
    with pytest.raises(MeasureError):
        read_raw(rc_raw, ["v(in)"])


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------


def test_run_returns_printed_figures(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet ratio = v(b)/v(a)\nprint ratio\n.endc\n.end\n"
    assert spice.run(deck, tmp_path, "good")["ratio"] == pytest.approx(0.75, rel=1e-9)


def test_run_with_an_ngspice_error_fails(tmp_path):
    deck = "* broken\nV1 a 0 1\nM1 a a 0 0 nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        spice.run(deck, tmp_path, "broken")
