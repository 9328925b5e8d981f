# ------------------------------------------------------------------------------
# fit.py -- rational fits of simulated frequency responses
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import least_squares

from .measure import MeasureError


class FitError(MeasureError):
    """A fit that does not follow its data closely enough."""


@dataclass
class Rational:
    """H(s) = N(s)/D(s), coefficients in rising powers of s, D(0) = 1."""

    numerator: np.ndarray
    denominator: np.ndarray
    error_db: float = 0.0
    error_deg: float = 0.0

    @property
    def system(self):
        return control.tf(self.numerator[::-1], self.denominator[::-1])

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    @property
    def dc(self):
        return float(self.numerator[0])

    def capacitance(self, at=1e5):
        return float(np.imag(self(at)) / (2 * np.pi * at))

    def poles_hz(self):
        return np.sort_complex(-np.roots(self.denominator[::-1]) / (2 * np.pi))

    def zeros_hz(self):
        if len(self.numerator) < 2:
            return np.array([])
        return np.sort_complex(-np.roots(self.numerator[::-1]) / (2 * np.pi))


def fit_rational(freq, response, zeros, poles, band=None, max_db=0.5, max_deg=5.0, name="response"):
    """Fit N(s)/D(s) of the given orders to a sampled response.

    Sanathanan-Koerner iterations give the start, and a least-squares fit of
    the log of model over data refines it. The fit raises FitError when its
    worst error inside the band passes max_db or max_deg.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if band is not None:
        keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
        freq, response = freq[keep], response[keep]
    if freq.size < zeros + poles + 2:
        raise FitError(f"{name}: too few points for the fit")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{name}: response has zero or non-finite points")

    # Normalised frequency keeps the powers of s near unity
    reference = np.sqrt(freq[0] * freq[-1])
    s = 1j * freq / reference

    # Sanathanan-Koerner start
    weight = 1 / np.abs(response)
    for _ in range(20):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = response * weight
        stacked = np.concatenate([matrix.real, matrix.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution = np.linalg.lstsq(stacked, rhs, rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], s))

    def residual(vector):
        numerator = vector[: zeros + 1]
        denominator = np.concatenate([[1.0], vector[zeros + 1:]])
        model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
        ratio = np.log(model / response)
        return np.concatenate([ratio.real, np.angle(model / response)])

    refined = least_squares(residual, solution, method="lm", max_nfev=4000)
    vector = refined.x
    numerator = vector[: zeros + 1]
    denominator = np.concatenate([[1.0], vector[zeros + 1:]])

    # back to powers of s in rad/s
    omega = 2 * np.pi * reference
    numerator = numerator / omega ** np.arange(zeros + 1)
    denominator = denominator / omega ** np.arange(poles + 1)

    fitted = Rational(numerator, denominator)
    ratio = fitted(freq) / response
    fitted.error_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    fitted.error_deg = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    if fitted.error_db > max_db or fitted.error_deg > max_deg:
        raise FitError(
            f"{name}: fit of {zeros} zeros and {poles} poles misses by {fitted.error_db:.2f} dB "
            f"and {fitted.error_deg:.1f} deg"
        )
    return fitted


def fit_first(freq, response, orders, band, name, **limits):
    """The first of several (zeros, poles) orders whose fit meets the limits."""
    failures = []
    for zeros, poles in orders:
        try:
            return fit_rational(freq, response, zeros, poles, band=band, name=name, **limits)
        except FitError as error:
            failures.append(str(error))
    raise FitError("; ".join(failures))


# ------------------------------------------------------------------------------
# Tabulated responses
# ------------------------------------------------------------------------------


class Table:
    """A simulated response, interpolated in log frequency on magnitude and phase."""

    def __init__(self, freq, response):
        self.freq = np.asarray(freq, dtype=float)
        self.response = np.asarray(response, dtype=complex)
        if np.any(self.response == 0) or not np.all(np.isfinite(self.response)):
            raise FitError("tabulated response has zero or non-finite points")
        self._logf = np.log10(self.freq)
        self._logmag = np.log(np.abs(self.response))
        self._phase = np.unwrap(np.angle(self.response))

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        low, high = self.freq[0] * (1 - 1e-9), self.freq[-1] * (1 + 1e-9)
        if np.any(freq < low) or np.any(freq > high):
            raise FitError(f"table asked outside {self.freq[0]:g} to {self.freq[-1]:g} Hz")
        logf = np.log10(np.clip(freq, self.freq[0], self.freq[-1]))
        magnitude = np.interp(logf, self._logf, self._logmag)
        phase = np.interp(logf, self._logf, self._phase)
        return np.exp(magnitude + 1j * phase)

    def capacitance(self, at=1e5):
        return float(np.imag(self(at)) / (2 * np.pi * at))


class Banded:
    """A rational fit inside its band, and the simulated table above it."""

    def __init__(self, fitted, table, top):
        self.fitted = fitted
        self.table = table
        self.top = top

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        inside = freq <= self.top * (1 + 1e-9)
        result = np.empty(freq.shape, dtype=complex)
        result[inside] = self.fitted(freq[inside])
        if np.any(~inside):
            result[~inside] = self.table(freq[~inside])
        return result

    @property
    def dc(self):
        return self.fitted.dc

    @property
    def error_db(self):
        return self.fitted.error_db

    def capacitance(self, at=1e5):
        return float(np.imag(self(at)) / (2 * np.pi * at))
