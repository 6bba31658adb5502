"""Block fits from AC data"""

import dataclasses
import math

import numpy as np

MIN_POINTS = 8
RESIDUAL_LIMIT = 0.03
ITERATIONS = 30


class FitError(ValueError):
    """AC data that can't be fitted, or a fit that does not match its data."""


@dataclasses.dataclass(frozen=True)
class Rational:
    """H(s) = gain (1 + s/wz1)... / ((1 + s/wp1)...), corners in Hz.

    A corner is negative for a right-half-plane root. residual is the RMS relative error over the band.
    """

    gain: float
    zeros_hz: tuple
    poles_hz: tuple
    residual: float

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        value = self.gain * np.ones_like(s)
        for zero in self.zeros_hz:
            value = value * (1 + s / (2 * np.pi * zero))
        for pole in self.poles_hz:
            value = value / (1 + s / (2 * np.pi * pole))
        return value


@dataclasses.dataclass(frozen=True)
class Admittance:
    """Y = G + j w C."""

    conductance: float
    capacitance: float
    residual: float

    def response(self, freq):
        return self.conductance + 2j * np.pi * np.asarray(freq, dtype=float) * self.capacitance


def check_response(freq, values, name="response", min_points=MIN_POINTS):
    """Frequencies and complex values, finite, long enough and in increasing frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise FitError(f"{name}: frequency and response differ in shape ({freq.shape} against {values.shape})")
    if freq.size < min_points:
        raise FitError(f"{name}: {freq.size} points, at least {min_points} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError(f"{name}: frequencies must be positive and increasing")
    if np.all(values == 0):
        raise FitError(f"{name}: response is zero everywhere")
    return freq, values


def read_response(path, names, min_points=MIN_POINTS):
    """Read ngspice wrdata of complex vectors with one frequency column (wr_singlescale).

    Returns the frequencies and a dict of complex arrays, one for each name, in the file's column order.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith(("*", "#")) or words[0] == "frequency":
                continue
            if len(words) != 1 + 2 * len(names):
                raise FitError(f"{path}:{number}: {len(words)} columns, expected {1 + 2 * len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise FitError(f"{path}: no data")
    data = np.array(rows)
    freq = data[:, 0]
    values = {}
    for index, name in enumerate(names):
        values[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        check_response(freq, values[name], f"{path} {name}", min_points)
    return freq, values


def band(freq, values, low, high):
    """The points within [low, high]."""
    keep = (freq >= low) & (freq <= high)
    return freq[keep], np.asarray(values)[keep]


def relative_residual(fitted, values):
    return float(np.sqrt(np.mean(np.abs(fitted / values - 1) ** 2)))


def corners(roots, scale):
    """Corner frequencies in Hz of real roots of a polynomial in s/scale."""
    result = []
    for root in roots:
        if abs(root.imag) > 1e-6 * abs(root):
            raise FitError(f"root {root * scale / (2 * math.pi):.4g} Hz is complex; a real corner was expected")
        result.append(float(-root.real * scale / (2 * math.pi)))
    return tuple(sorted(result, key=abs))


def rational(freq, values, zeros, poles, name="response", limit=RESIDUAL_LIMIT):
    """Gain, real zeros and real poles by Sanathanan-Koerner iterations on the relative error."""
    freq, values = check_response(freq, values, name, max(MIN_POINTS, 2 * (1 + zeros + poles)))
    scale = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / scale
    denominator = np.ones_like(s)
    previous = None
    for _ in range(ITERATIONS):
        # linear in b0..bm, a1..an: N(s) - H (D(s) - 1) = H, weighted by 1/|H D|
        weight = 1.0 / np.abs(values * denominator)
        columns = [s**k for k in range(zeros + 1)] + [-values * s**k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = values * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        coef, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator_coef = coef[:zeros + 1]
        denominator_coef = np.concatenate([[1.0], coef[zeros + 1:]])
        denominator = np.polyval(denominator_coef[::-1], s)
        if previous is not None and np.allclose(coef, previous, rtol=1e-10, atol=1e-14):
            break
        previous = coef
    if not np.all(np.isfinite(coef)) or numerator_coef[0] == 0:
        raise FitError(f"{name}: fit did not converge")
    gain = float(numerator_coef[0])
    zero_corners = corners(np.roots(numerator_coef[::-1]), scale) if zeros else ()
    pole_corners = corners(np.roots(denominator_coef[::-1]), scale) if poles else ()
    fitted = Rational(gain, zero_corners, pole_corners, 0.0)
    residual = relative_residual(fitted.response(freq), values)
    if not math.isfinite(residual) or residual > limit:
        raise FitError(f"{name}: fit residual {100 * residual:.3g}% exceeds {100 * limit:.3g}%")
    return dataclasses.replace(fitted, residual=residual)


def admittance(freq, values, name="admittance", limit=RESIDUAL_LIMIT):
    """Conductance and capacitance of Y = G + j w C, least squares on the relative error."""
    freq, values = check_response(freq, values, name)
    w = 2 * np.pi * freq
    weight = 1.0 / np.abs(values)
    matrix = np.column_stack([np.ones_like(w), 1j * w]) * weight[:, None]
    target = values * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    fitted = Admittance(float(conductance), float(capacitance), 0.0)
    residual = relative_residual(fitted.response(freq), values)
    if not math.isfinite(residual) or residual > limit:
        raise FitError(f"{name}: fit residual {100 * residual:.3g}% exceeds {100 * limit:.3g}%")
    return dataclasses.replace(fitted, residual=residual)


def linear_in_code(codes, values, name="value", limit=RESIDUAL_LIMIT):
    """Offset and slope of a value against the trim code, with the largest relative miss."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: needs finite values at two codes or more")
    slope, offset = np.polyfit(codes, values, 1)
    miss = float(np.max(np.abs(offset + slope * codes - values)) / np.max(np.abs(values)))
    if miss > limit:
        raise FitError(f"{name}: not linear in the code, misses by {100 * miss:.3g}%")
    return float(offset), float(slope), miss
