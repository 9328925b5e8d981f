# ------------------------------------------------------------------------------
# equations.py -- small-signal model of the regulator loop
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .fit import Rational
from .measure import crossover

BOLTZMANN = 1.380649e-23


@dataclass
class Loop:
    """The regulator at one operating point, from its fitted blocks.

    Every response is a function of frequency in Hz. The output node sees
    Z = 1/(Y_out + G_div + Y_cout), where Y_out is the drawn core's own output
    admittance (the DC load sink adds none). The amplifier drives the pass
    gate with A = v_g/v_fb and the pass array turns v_sg into current with gm.
    With the divider's tap impedance Z_tap and the amplifier's input
    admittance Y_in, FB keeps k = 1/(1 + Z_tap*Y_in) of the divided output.

        T     = beta * k * A * gm * Z
        A_dd  = Z * (y_dd + gm*eps - gm*A*(Z_fb*i_fd + k*v_div))
        PSRR  = |1 + T| / |A_dd|
        Z_cl  = Z / (1 + T)

    y_dd is the pass array's own supply admittance (its r_o and drain-well
    capacitance), eps the part of the supply ripple that VG fails to follow,
    i_fd the supply current that the core injects into FB, and v_div the
    supply ripple that the divider's mux couples onto its tap. The last two
    reach VOUT through the amplifier like an input offset.
    """

    beta: float
    setting: float
    gain: Rational
    eps: Rational
    gm: Rational
    y_dd: Rational
    y_out: Rational
    y_in: Rational
    i_fd: Rational
    g_div: float
    tap: Rational
    v_div: Rational
    y_cout: Rational

    def impedance(self, freq):
        return 1 / (self.y_out(freq) + self.g_div + self.y_cout(freq))

    def tap_share(self, freq):
        return 1 / (1 + self.tap(freq) * self.y_in(freq))

    def fb_impedance(self, freq):
        return 1 / (1 / self.tap(freq) + self.y_in(freq))

    def loop_gain(self, freq):
        return self.beta * self.tap_share(freq) * self.gain(freq) * self.gm(freq) * self.impedance(freq)

    def supply_gain(self, freq):
        """Open-loop supply gain A_dd, VOUT over VDD with the loop open."""
        gm = self.gm(freq)
        injected = self.fb_impedance(freq) * self.i_fd(freq) + self.tap_share(freq) * self.v_div(freq)
        current = self.y_dd(freq) + gm * self.eps(freq) - gm * self.gain(freq) * injected
        return self.impedance(freq) * current

    def supply_transfer(self, freq):
        """Closed-loop VOUT over VDD."""
        return self.supply_gain(freq) / (1 + self.loop_gain(freq))

    def psrr_db(self, freq):
        return -20 * np.log10(np.abs(self.supply_transfer(freq)))

    def output_impedance(self, freq):
        return self.impedance(freq) / (1 + self.loop_gain(freq))

    def margins(self, start=1.0, stop=1e9):
        freq = np.logspace(math.log10(start), math.log10(stop), 2000)
        return crossover(freq, self.loop_gain(freq))

    def load_regulation(self, step):
        """VOUT change for a DC load step, from the closed-loop output resistance."""
        return abs(self.output_impedance(np.array([1.0]))[0]) * step

    def output_noise(self, freq, amplifier_density, divider_density):
        """Output noise density from the amplifier and divider densities at FB.

        Both sources sit at FB, so each reaches VOUT with (1/beta)*T/(1 + T).
        The pass array and bleed are left out, and the DC load sink is silent.
        """
        loop = self.loop_gain(freq)
        closed = np.abs(loop / (1 + loop)) / self.beta
        return np.sqrt(amplifier_density**2 + divider_density**2) * closed


# ------------------------------------------------------------------------------
# Accuracy terms
# ------------------------------------------------------------------------------


def pelgrom_sigma(coefficient, width, length):
    """Standard deviation of one device's threshold, coefficient in V*um."""
    return coefficient / math.sqrt(width * length * 1e12)


def integrated_rms(freq, density, start, stop):
    """RMS of a density over [start, stop], trapezoids in linear frequency."""
    keep = (freq >= start) & (freq <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("band holds fewer than two points")
    return math.sqrt(np.trapezoid(density[keep] ** 2, freq[keep]))


def thermal_density(resistance, temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
