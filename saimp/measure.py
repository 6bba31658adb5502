"""Impedance from two pulse records"""

import dataclasses
import math

import numpy as np

RF_NOMINAL = 100e3
CF_NOMINAL = 10e-12
SAMPLE_RATE = 100e6
RECORD_SECONDS = 20e-6
BASELINE_SECONDS = 8e-6
MIN_RECORD_SAMPLES = 64

# two-band acquisition
# The wide pulse (tau 200 ns) outweighs the narrow one (tau 20 ns, 50 mV) at every bin below 1 MHz
# for any wide V0 above 1.01 mV, so the crossover stays fixed while the host lowers the wide V0.
CROSSOVER_HZ = 1e6
# Subtractor and buffer gain 1% below rest at 83 mV below OUT's rest (ff_hot) and 413 mV above it
# (ss_cold), from benches/subtractor_range.sp
LINEAR_RANGE = (-0.075, 0.375)
TWO_BAND_RECORDS = ("narrow A", "narrow B", "wide A", "wide B")


class RecordError(ValueError):
    """A record that can't be measured."""


def zf_nominal(freq):
    freq = np.asarray(freq, dtype=float)
    return 1.0 / (1.0 / RF_NOMINAL + 2j * np.pi * freq * CF_NOMINAL)


@dataclasses.dataclass(frozen=True)
class Antenna:
    """Short dipole in plasma: C0 in parallel with a series L and R.

    A plasma frequency of 0 leaves the bare C0, as outside the plasma or on a bench capacitor.
    """

    c0: float = 10e-12
    plasma_hz: float = 0.617e6
    collision_ratio: float = 0.17

    def __post_init__(self):
        for name in ("c0", "plasma_hz", "collision_ratio"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"antenna {name} must be a finite number of at least 0, got {value!r}")
        if self.c0 == 0:
            raise ValueError("antenna c0 must be above 0")

    @property
    def bare(self):
        return self.plasma_hz == 0

    @property
    def inductance(self):
        if self.bare:
            return math.inf
        wp = 2 * math.pi * self.plasma_hz
        return 1.0 / (self.c0 * wp**2)

    @property
    def resistance(self):
        if self.bare:
            return math.inf
        wp = 2 * math.pi * self.plasma_hz
        return self.collision_ratio * wp * self.inductance

    def impedance(self, freq):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        if self.bare:
            return 1.0 / (1j * w * self.c0)
        branch = self.resistance + 1j * w * self.inductance
        return 1.0 / (1j * w * self.c0 + 1.0 / branch)


def check_record(time, volts, name="record"):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise RecordError(f"{name}: time and voltage columns differ in shape")
    if time.size < MIN_RECORD_SAMPLES:
        raise RecordError(f"{name}: {time.size} samples, at least {MIN_RECORD_SAMPLES} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise RecordError(f"{name}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{name}: time does not increase")
    return time, volts


def read_record(path):
    """Read two columns (time, volts) as ngspice's wrdata writes them."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise RecordError(f"{path}:{number}: expected 2 columns, found {len(words)}")
            try:
                rows.append((float(words[0]), float(words[1])))
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise RecordError(f"{path}: empty")
    data = np.array(rows)
    return check_record(data[:, 0], data[:, 1], str(path))


def resample(time, volts, start, count, rate=SAMPLE_RATE):
    """Sample a record at the ADC's instants, start + n / rate."""
    instants = start + np.arange(count) / rate
    if instants[0] < time[0] - 0.5 / rate or instants[-1] > time[-1] + 0.5 / rate:
        raise RecordError(f"record covers {time[0]:.3e} to {time[-1]:.3e} s, "
                          f"needs {instants[0]:.3e} to {instants[-1]:.3e} s")
    return instants, np.interp(instants, time, volts)


def baseline_removed(time, volts, fire, rate=SAMPLE_RATE, record=RECORD_SECONDS, fit=BASELINE_SECONDS):
    """The record after FIRE, less a straight line fitted to the span before FIRE."""
    time, volts = check_record(time, volts)
    count = int(round(record * rate))
    fit_count = int(round(fit * rate))
    fit_t, fit_v = resample(time, volts, fire - fit_count / rate, fit_count, rate)
    slope, offset = np.polyfit(fit_t - fire, fit_v, 1)
    rec_t, rec_v = resample(time, volts, fire, count, rate)
    return rec_t, rec_v - (offset + slope * (rec_t - fire))


def spectrum(volts, rate=SAMPLE_RATE):
    """One-sided spectrum, scaled as a continuous Fourier transform."""
    values = np.fft.rfft(volts) / rate
    freq = np.fft.rfftfreq(len(volts), 1.0 / rate)
    return freq, values


def divide(pass_a, pass_b, fire_a, fire_b, **window):
    """Z = Zf,nom B/A from the pass A and pass B records, each (time, volts)."""
    _, rec_a = baseline_removed(*pass_a, fire_a, **window)
    _, rec_b = baseline_removed(*pass_b, fire_b, **window)
    freq, spec_a = spectrum(rec_a, window.get("rate", SAMPLE_RATE))
    _, spec_b = spectrum(rec_b, window.get("rate", SAMPLE_RATE))
    if np.any(spec_a[1:] == 0):
        raise RecordError("pass A spectrum has an empty bin")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = spec_b / spec_a
    return freq, zf_nominal(freq) * ratio


@dataclasses.dataclass(frozen=True)
class TwoBand:
    """Impedance of a two-band acquisition, each bin from the band named in from_wide."""

    freq: np.ndarray
    z: np.ndarray
    from_wide: np.ndarray
    clipped: bool
    clipped_records: tuple
    excursions: dict


def divide_two_band(records, fires, **window):
    """Z from the narrow A, narrow B, wide A and wide B records, each (time, volts), and their FIREs."""
    if len(records) != len(TWO_BAND_RECORDS) or len(fires) != len(TWO_BAND_RECORDS):
        raise RecordError(f"{len(records)} records and {len(fires)} FIRE times, expected 4 of each")

    # wide records' largest excursion from their baseline
    excursions = {}
    for name, record, fire in list(zip(TWO_BAND_RECORDS, records, fires))[2:]:
        try:
            _, volts = baseline_removed(*record, fire, **window)
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from None
        excursions[name] = (float(np.min(volts)), float(np.max(volts)))
    clipped_records = tuple(name for name, (low, high) in excursions.items()
                            if low < LINEAR_RANGE[0] or high > LINEAR_RANGE[1])

    # each band divided on its own
    bands = []
    for first in (0, 2):
        try:
            bands.append(divide(records[first], records[first + 1], fires[first], fires[first + 1], **window))
        except RecordError as error:
            pair = " and ".join(TWO_BAND_RECORDS[first:first + 2])
            raise RecordError(f"{pair}: {error}") from None
    (freq, z_narrow), (freq_wide, z_wide) = bands
    if not np.array_equal(freq, freq_wide):
        raise RecordError("the narrow and wide bands have different bins")

    # low bins from the wide band unless a wide record left the linear range
    # half a bin of margin, because the 1 MHz bin's frequency comes out a hair below 1e6
    from_wide = (freq < CROSSOVER_HZ - 0.5 * (freq[1] - freq[0])) & (not clipped_records)
    z = np.where(from_wide, z_wide, z_narrow)
    return TwoBand(freq, z, from_wide, bool(clipped_records), clipped_records, excursions)


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise RecordError(f"no bin at {target:g} Hz (nearest {freq[index]:g} Hz)")
    return values[index]


def subtract_open(z, y_open):
    return 1.0 / (1.0 / z - y_open)


def error_pct(z_measured, z_true):
    return 100.0 * (abs(z_measured) / abs(z_true) - 1.0)


def tone(time, volts, freq, start, periods):
    """Complex amplitude of one tone over whole periods, with a line removed alongside it."""
    stop = start + periods / freq
    keep = (time >= start) & (time < stop)
    t = time[keep] - start
    if t.size < 8 * periods:
        raise RecordError(f"{t.size} samples in the tone window, {8 * periods} needed")
    w = 2 * np.pi * freq
    basis = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t), t])
    coef, *_ = np.linalg.lstsq(basis, volts[keep], rcond=None)
    return coef[0] - 1j * coef[1]


def worst(errors):
    """The name whose error is largest in magnitude."""
    if not errors:
        raise ValueError("no errors given")
    for name, value in errors.items():
        if not math.isfinite(value):
            raise ValueError(f"{name}: error is not finite")
    return max(errors, key=lambda name: abs(errors[name]))
