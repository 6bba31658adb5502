"""Feedback admittance at the read's temperature"""

import dataclasses
import math

import numpy as np

from saimp.acquisition import BOARD_CAP
from saimp.measure import zf_nominal

TRIM_TEMP = 27.0

# res_high_po body coefficients (sky130A combined/continuous/models_resistors.spice, rbody_model)
RF_TC1 = 0.514e-3
RF_TC2 = 0.122e-5
RF_TNOM = 30.0

# the head resistance has no coefficient in the model and is about 0.7% of Rf at 27 C
RF_HEAD_FRACTION = 0.0072

FIT_ITERATIONS = 50
FIT_TOLERANCE = 1e-12


class ZfError(ValueError):
    """Tone ratios or a calibration that can't be used."""


def rf_ratio(temp, trim_temp=TRIM_TEMP):
    """R(trim_temp) / R(temp) for Rf, from the kit's coefficients."""
    if not math.isfinite(temp) or not math.isfinite(trim_temp):
        raise ZfError(f"temperature must be finite, got {temp!r} and {trim_temp!r}")

    def resistance(t):
        dt = t - RF_TNOM
        return (1.0 - RF_HEAD_FRACTION) * (1.0 + RF_TC1 * dt + RF_TC2 * dt * dt) + RF_HEAD_FRACTION

    return resistance(trim_temp) / resistance(temp)


@dataclasses.dataclass(frozen=True)
class Calibration:
    """Zf and the open pads as the channel sees them, at the kept code.

    The feedback admittance is (G rho(T) + j w C) exp(j w D). The open admittance is Go + j w Co + w^2 S C,
    where S is the skew between the subtractor's two inputs in pass A (negative when the inverting input lags):
    it reads as -j w S Yf, a conductance that grows with the square of frequency.
    """

    conductance: float
    capacitance: float
    delay: float
    open_conductance: float
    open_capacitance: float
    skew: float = 0.0
    misfit: float = 0.0
    trim_temp: float = TRIM_TEMP

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ZfError(f"calibration {field.name} must be a finite number, got {value!r}")
        if self.conductance <= 0 or self.capacitance <= 0:
            raise ZfError(f"feedback G {self.conductance:g} S and C {self.capacitance:g} F must be positive")

    def feedback(self, freq, temp):
        """Feedback admittance at FREQ and die temperature TEMP."""
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        g = self.conductance * rf_ratio(temp, self.trim_temp)
        return (g + 1j * w * self.capacitance) * np.exp(1j * w * self.delay)

    def open(self, freq):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        return self.open_conductance + w * w * self.skew * self.capacitance + 1j * w * self.open_capacitance

    def load(self, freq, ratio, temp):
        """Admittance at ANT, less the open pads, for a measured ratio B/A."""
        ratio = np.asarray(ratio, dtype=complex)
        if np.any(ratio == 0) or not np.all(np.isfinite(ratio)):
            raise ZfError("ratio B/A has a zero or non-finite bin")
        return self.feedback(freq, temp) / ratio - self.open(freq)

    def impedance(self, freq, ratio, temp):
        """Impedance at ANT, less the open pads, for a measured ratio B/A."""
        return 1.0 / self.load(freq, ratio, temp)


def antenna_impedance(calibration, freq, divided, temp, board_cap=BOARD_CAP):
    """Antenna impedance from the divide's Zf,nom B/A, less the open pads and the board capacitor."""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise ZfError("frequencies must be above 0")
    ratio = np.asarray(divided, dtype=complex) / zf_nominal(freq)
    return calibration.impedance(freq, ratio, temp) - 1.0 / (2j * np.pi * freq * board_cap)


def checked(name, values, size=None):
    array = np.atleast_1d(np.asarray(values, dtype=complex))
    if array.ndim != 1 or array.size == 0:
        raise ZfError(f"{name} must be a non-empty list")
    if size is not None and array.size != size:
        raise ZfError(f"{name} has {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ZfError(f"{name} has a non-finite value: {values!r}")
    return array


def feedback_at_tones(y_ref, ratio_ref, ratio_open):
    """Yf per tone from the reference and open reads: Yref / (1/Href - 1/Hopen)."""
    if np.any(ratio_ref == 0) or np.any(ratio_open == 0):
        raise ZfError("a tone ratio is zero")
    step = 1.0 / ratio_ref - 1.0 / ratio_open
    if np.any(step == 0):
        raise ZfError("reference and open reads are equal at a tone")
    return y_ref / step


def fit_feedback(freq, y_feedback):
    """G, C and D of (G + j w C) exp(j w D), weighting every tone by its own magnitude."""
    w = 2 * np.pi * freq
    scale = np.abs(y_feedback)

    # start with no delay
    g, c = linear_fit(w, y_feedback)[:2]
    d = 0.0
    for _ in range(FIT_ITERATIONS):
        turn = np.exp(1j * w * d)
        model = (g + 1j * w * c) * turn
        columns = np.column_stack([turn, 1j * w * turn, 1j * w * model]) / scale[:, None]
        residual = (y_feedback - model) / scale
        jacobian = np.vstack([columns.real, columns.imag])
        norms = np.linalg.norm(jacobian, axis=0)
        step, *_ = np.linalg.lstsq(jacobian / norms, np.concatenate([residual.real, residual.imag]), rcond=None)
        step = step / norms
        g, c, d = g + step[0], c + step[1], d + step[2]
        if abs(step[0]) <= FIT_TOLERANCE * abs(g) and abs(step[1]) <= FIT_TOLERANCE * abs(c) \
                and abs(step[2]) * w.max() <= FIT_TOLERANCE:
            break
    else:
        raise ZfError("feedback fit did not converge")
    model = (g + 1j * w * c) * np.exp(1j * w * d)
    return g, c, d, float(np.max(np.abs(model - y_feedback) / scale))


def linear_fit(w, values, square=False):
    """Go, Co and K of Go + j w Co + w^2 K, weighting every tone by its own magnitude."""
    scale = np.abs(values)
    columns = [np.ones_like(w), 1j * w] + ([w * w] if square else [])
    basis = np.column_stack(columns) / scale[:, None]
    target = values / scale
    coef, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)
    return float(coef[0]), float(coef[1]), float(coef[2]) if square else 0.0


def calibrate(freq, ratio_ref, ratio_open, y_ref, trim_temp=TRIM_TEMP):
    """Calibration from tone ratios B/A of the reference and open reads at the kept code.

    FREQ lists the tones, at least two; Y_REF is the reference's admittance at each tone.
    """
    freq = checked("tone frequencies", freq).real
    if freq.size < 2 or np.any(freq <= 0) or np.unique(freq).size != freq.size:
        raise ZfError(f"need two or more distinct positive tones, got {freq}")
    ratio_ref = checked("reference ratios", ratio_ref, freq.size)
    ratio_open = checked("open ratios", ratio_open, freq.size)
    y_ref = checked("reference admittances", y_ref, freq.size)

    y_feedback = feedback_at_tones(y_ref, ratio_ref, ratio_open)
    g, c, d, misfit = fit_feedback(freq, y_feedback)

    # open pads through the same fitted feedback
    w = 2 * np.pi * freq
    y_open = (g + 1j * w * c) * np.exp(1j * w * d) / ratio_open
    open_g, open_c, square = linear_fit(w, y_open, square=True)
    open_model = open_g + w * w * square + 1j * w * open_c
    misfit = max(misfit, float(np.max(np.abs(open_model - y_open) / np.abs(y_open))))
    return Calibration(conductance=float(g), capacitance=float(c), delay=float(d), open_conductance=open_g,
                       open_capacitance=open_c, skew=float(square / c), misfit=misfit, trim_temp=trim_temp)


def calibrate_from_reads(one_mhz, tone_ratios, y_ref, trim_temp=TRIM_TEMP):
    """Calibration from the trim's 1 MHz admittance reads and the extra tones' ratios B/A at the kept code.

    ONE_MHZ and TONE_RATIOS map "open" and "ref" to the 1 MHz read (Yf,nom A/B) and to {tone: B/A};
    Y_REF gives the reference's admittance at a frequency.
    """
    if set(one_mhz) != {"open", "ref"} or set(tone_ratios) != {"open", "ref"}:
        raise ZfError(f"reads of {sorted(one_mhz)} and tones of {sorted(tone_ratios)}, not open and ref")
    extra = sorted(tone_ratios["ref"])
    if sorted(tone_ratios["open"]) != extra:
        raise ZfError(f"open tones {sorted(tone_ratios['open'])} differ from reference tones {extra}")
    freqs = np.array([1e6, *extra])
    ratios = {load: [1.0 / (zf_nominal(1e6) * one_mhz[load]), *(tone_ratios[load][f] for f in extra)]
              for load in ("open", "ref")}
    return calibrate(freqs, ratios["ref"], ratios["open"], y_ref(freqs), trim_temp=trim_temp)


def tones(time, volts, freqs, start, stop):
    """Complex amplitude of each tone in [start, stop), fitted together with a line."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = (time >= start) & (time < stop)
    t = time[keep] - start
    freqs = [float(f) for f in freqs]
    for f in freqs:
        periods = (stop - start) * f
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise ZfError(f"window of {stop - start:g} s holds {periods:g} periods of {f:g} Hz, not a whole number")
    if t.size < 8 * (stop - start) * max(freqs):
        raise ZfError(f"{t.size} samples in the tone window, too few for {max(freqs):g} Hz")
    columns = []
    for f in freqs:
        w = 2 * np.pi * f
        columns += [np.cos(w * t), np.sin(w * t)]
    basis = np.column_stack([*columns, np.ones_like(t), t])
    coef, *_ = np.linalg.lstsq(basis, volts[keep], rcond=None)
    return {f: complex(coef[2 * k], -coef[2 * k + 1]) for k, f in enumerate(freqs)}
