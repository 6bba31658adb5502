"""Acquisition timing and bench levels"""

import math

import numpy as np

from saimp import measure

# controller clock and strobes
CLOCK_PERIOD = 50e-9
CLOCK_DELAY = 25e-9
EDGE = 0.5e-9
RESET_RELEASE = 0.4e-6
TRIM_LOAD_AT = 0.8e-6
START_AT = 1.2e-6

# sequencer, in clock cycles
SYNC_CYCLES = 2
WAIT_CYCLES = 400
RECORD_CYCLES = 400
GUARD_CYCLES = 20
ZERO_CYCLES = 40

# stimulus pulse
PULSE_DELAY = 300e-9
PULSE_TAU = 20e-9
PULSE_V0 = 50e-3

# wide pulse of the two-band acquisition
WIDE_TAU = 200e-9
WIDE_DELAY = 1e-6
WIDE_V0 = 50e-3

# wide V0 from the narrow records
# The host sets the wide V0 so that no node is predicted past 250 mV from its bias, 50 mV inside
# the 300 mV rule, and OUT stays within 80% of the subtractor's linear range on either side.
WIDE_EXCURSION_TARGET = 0.25
WIDE_RANGE_USE = 0.8
# OUT against SP - SN: subtractor 0.99 and buffer 0.93 in the model's fit at tt, taken low so that
# the nodes before the buffer are predicted a little high
CHANNEL_GAIN = 0.9

# trim reads
SINE_AMPLITUDE = 50e-3
SINE_ZERO_RELEASE = 2e-6  # the controller's ZERO hold after a SEL edge
SINE_SETTLE = 4e-6  # ZERO release plus two Rf Cf constants leaves the pads and reference within 0.005%
SINE_SETTLE_ANTENNA = 12e-6  # eight L/R constants of the bench antenna's ring (1.5 us), within 0.002%
SINE_PERIODS = 4  # a line fitted alongside takes up the slow drift, so four read within 0.002% of eight
SINE_MAX_STEP = 10e-9  # 100 points a period reads the pads and reference within 0.001% of 2 ns steps

# feedback calibration tones, read together at the kept code beside the trim's 1 MHz reads
CALIBRATION_TONES = (0.2e6, 10e6)
TONE_AMPLITUDE = 25e-3
TONE_SETTLE = 6e-6
TONE_WINDOW = 5e-6

# board
BOARD_CAP = 100e-9
REFERENCE_CAP = 10e-12


def reference_admittance(freq):
    """The 10 pF board reference behind the 100 nF board capacitor."""
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    return 1.0 / (1.0 / (1j * w * BOARD_CAP) + 1.0 / (1j * w * REFERENCE_CAP))


def sine_settle(load):
    """Start of the tone window of a read, which waits longer for an antenna's own ring."""
    return SINE_SETTLE_ANTENNA if load == "antenna" else SINE_SETTLE


def fire_times():
    """FIRE edges of one acquisition (pass A, pass B) that the sequencer is designed to give, from the clock edge that first samples START."""
    first = math.ceil((START_AT - CLOCK_DELAY) / CLOCK_PERIOD)
    sample = CLOCK_DELAY + first * CLOCK_PERIOD + EDGE / 2
    fire_a = sample + (SYNC_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    pass_seconds = (RECORD_CYCLES + GUARD_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    return fire_a, fire_a + pass_seconds


def narrow_to_wide(volts, rate=measure.SAMPLE_RATE, v0=PULSE_V0):
    """A narrow record converted to the wide pulse of 1 V.

    Both pulses are Gaussian derivatives, so the wide one is the narrow one through a Gaussian of
    sigma sqrt(tau_w^2 - tau_n^2), scaled by (tau_w / tau_n)^2 and delayed by the centres' difference.
    That filter is causal to within its delay, so a record cut at 20 us converts exactly but for its last us.
    """
    volts = np.asarray(volts, dtype=float)
    count = 1 << int(math.ceil(math.log2(4 * volts.size)))
    freq = np.fft.rfftfreq(count, 1.0 / rate)
    w = 2 * np.pi * freq
    sigma2 = WIDE_TAU**2 - PULSE_TAU**2
    shift = WIDE_DELAY - PULSE_DELAY
    gain = (WIDE_TAU / PULSE_TAU) ** 2 / v0
    filtered = np.fft.irfft(np.fft.rfft(volts, count) * gain * np.exp(-0.5 * w * w * sigma2 - 1j * w * shift), count)
    return filtered[:volts.size]


def largest_v0(out_a, out_b, limit, range_use):
    """The largest V0, at most LIMIT, for pass A and pass B records of OUT given per volt of V0.

    OUT is CHANNEL_GAIN (Vout - Vant) in pass A and CHANNEL_GAIN (Vant - VCM) in pass B, so VOUT, ANT
    and the subtractor's output follow from the two records. Returns (V0, predicted excursions per volt).
    """
    per_volt = {
        "vout": float(np.max(np.abs(out_a + out_b))) / CHANNEL_GAIN,
        "ant": float(np.max(np.abs(out_b))) / CHANNEL_GAIN,
        "sub_out": max(float(np.max(np.abs(out_a))), float(np.max(np.abs(out_b)))) / CHANNEL_GAIN,
        "vin": 1.0,
    }
    low, high = measure.LINEAR_RANGE
    out_low = -min(float(np.min(out_a)), float(np.min(out_b)))
    out_high = max(float(np.max(out_a)), float(np.max(out_b)))
    bounds = [limit] + [WIDE_EXCURSION_TARGET / value for value in per_volt.values() if value > 0]
    if out_low > 0:
        bounds.append(range_use * -low / out_low)
    if out_high > 0:
        bounds.append(range_use * high / out_high)
    v0 = min(bounds)
    if not math.isfinite(v0) or v0 <= 0:
        raise measure.RecordError(f"records give no usable V0 ({v0!r})")
    return v0, per_volt


def removed_pair(pass_a, pass_b, fire_a, fire_b, what):
    try:
        _, rec_a = measure.baseline_removed(*pass_a, fire_a)
        _, rec_b = measure.baseline_removed(*pass_b, fire_b)
    except measure.RecordError as error:
        raise measure.RecordError(f"{what}: {error}") from None
    return rec_a, rec_b


def narrow_v0_from_narrow(pass_a, pass_b, fire_a, fire_b, v0=PULSE_V0):
    """The narrow V0 at which no node of these narrow records, taken at V0, would pass 250 mV from its bias.

    A very dense plasma draws so much current that the 50 mV narrow pulse itself drives VOUT out of
    its range, so the host repeats such a narrow acquisition at this V0. It never exceeds V0, and OUT
    may use its whole linear range. Returns (V0, excursions per volt).
    """
    rec_a, rec_b = removed_pair(pass_a, pass_b, fire_a, fire_b, "narrow records for the narrow V0")
    return largest_v0(rec_a / v0, rec_b / v0, abs(v0), 1.0)


def wide_v0_from_narrow(pass_a, pass_b, fire_a, fire_b, limit=WIDE_V0, narrow_v0=PULSE_V0):
    """The wide V0 that the host sets from the same acquisition's narrow records, each (time, volts), taken at NARROW_V0.

    Returns (V0, predicted excursions per volt of the wide pulse).
    """
    rec_a, rec_b = removed_pair(pass_a, pass_b, fire_a, fire_b, "narrow records for the wide V0")
    out_a, out_b = narrow_to_wide(rec_a, v0=narrow_v0), narrow_to_wide(rec_b, v0=narrow_v0)
    return largest_v0(out_a, out_b, limit, WIDE_RANGE_USE)
