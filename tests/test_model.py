# ------------------------------------------------------------------------------
# test_model.py -- loop equations against hand results
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.equations import Loop, integrated_rms, pelgrom_sigma
from model.fit import Rational, Table


def constant(value):
    return Rational(np.array([value], dtype=complex), np.array([1.0]))


def loop(**changes):
    blocks = dict(
        beta=0.5,
        setting=0.4,
        gain=constant(1000.0),
        eps=constant(0.0),
        gm=constant(0.1),
        y_dd=constant(2e-3),
        y_out=constant(10e-3),
        y_in=constant(0.0),
        i_fd=constant(0.0),
        g_div=40e-6,
        tap=constant(6e3),
        v_div=constant(0.0),
        y_cout=constant(0.0),
    )
    blocks.update(changes)
    return Loop(**blocks)


def test_dc_rejection_closed_form():
    # PSRR = (G + beta*A0*gm) / g_ds with the pass array's own r_o alone
    model = loop()
    conductance = 10e-3 + 40e-6
    expected = (conductance + 0.5 * 1000 * 0.1) / 2e-3
    assert model.psrr_db(np.array([1.0]))[0] == pytest.approx(20 * np.log10(expected), abs=1e-9)


def test_unfollowed_ripple_adds_gm_eps():
    model = loop(y_dd=constant(0.0), eps=constant(0.01))
    conductance = 10e-3 + 40e-6
    open_gain = 0.1 * 0.01 / conductance
    assert abs(model.supply_gain(np.array([1.0]))[0]) == pytest.approx(open_gain, rel=1e-12)


def test_fb_injection_is_referred_by_one_over_beta():
    # With high loop gain, current i_fd into FB moves VOUT by -Z_fb*i_fd/beta
    model = loop(y_dd=constant(0.0), gain=constant(1e6), i_fd=constant(1e-9))
    vout = model.supply_transfer(np.array([1.0]))[0]
    assert vout.real == pytest.approx(-6e3 * 1e-9 / 0.5, rel=1e-3)


def test_output_capacitor_sets_the_output_pole():
    # Z = 1/(G + sC): the open-loop supply gain halves in power at G/(2 pi C)
    capacitor = Rational(np.array([0.0, 100e-12], dtype=complex), np.array([1.0]))
    model = loop(y_cout=capacitor, g_div=0.0, y_out=constant(1e-3))
    pole = 1e-3 / (2 * np.pi * 100e-12)
    ratio = abs(model.impedance(np.array([pole]))[0]) / abs(model.impedance(np.array([1.0]))[0])
    assert ratio == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_table_interpolates_between_points_and_refuses_outside():
    freq = np.array([1e3, 1e4, 1e5])
    table = Table(freq, 1 / (1 + 1j * freq / 1e4))
    assert abs(table(np.array([1e4]))[0]) == pytest.approx(1 / np.sqrt(2), rel=1e-12)
    with pytest.raises(Exception):
        table(np.array([1e6]))


def test_white_noise_integrates_to_root_bandwidth():
    freq = np.linspace(0, 1e6, 1001)
    density = np.full(freq.size, 10e-9)
    assert integrated_rms(freq, density, 0, 1e6) == pytest.approx(10e-9 * 1e3, rel=1e-9)


def test_pelgrom_sigma_of_a_pair_device():
    # 2.2 mV um over 20 um2 is 0.49 mV
    assert pelgrom_sigma(0.0022, 20e-6, 1e-6) == pytest.approx(0.0022 / np.sqrt(20), rel=1e-12)
