"""Acquisition timing and bench levels"""

import math

import numpy as np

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
# The host lowers its V0 as the antenna's resonance rises, because below the resonance
# Vout - Vant grows as Rf/R and R falls with the plasma frequency.
WIDE_TAU = 200e-9
WIDE_DELAY = 1e-6
WIDE_V0 = 50e-3
WIDE_KNEE_HZ = 0.7e6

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


def fire_times(passes=2):
    """FIRE edges that the sequencer is designed to give, from the clock edge that first samples START.

    Two passes are the standard acquisition (A, B); four are the two-band one (narrow A and B, wide A and B).
    """
    if passes not in (2, 4):
        raise ValueError(f"an acquisition has 2 or 4 passes, not {passes}")
    first = math.ceil((START_AT - CLOCK_DELAY) / CLOCK_PERIOD)
    sample = CLOCK_DELAY + first * CLOCK_PERIOD + EDGE / 2
    fire_a = sample + (SYNC_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    pass_seconds = (RECORD_CYCLES + GUARD_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    return tuple(fire_a + index * pass_seconds for index in range(passes))


def wide_v0(resonance_hz):
    """Host setting of the wide pulse's V0 for an antenna resonating at resonance_hz (0: none)."""
    if not math.isfinite(resonance_hz) or resonance_hz < 0:
        raise ValueError(f"resonance must be a finite frequency of at least 0, got {resonance_hz!r}")
    if resonance_hz <= WIDE_KNEE_HZ:
        return WIDE_V0
    return WIDE_V0 * WIDE_KNEE_HZ / resonance_hz
