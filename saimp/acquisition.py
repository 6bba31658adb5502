"""Acquisition timing and bench levels"""

import math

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

# stimulus pulse
PULSE_DELAY = 300e-9
PULSE_TAU = 20e-9
PULSE_V0 = 50e-3

# trim reads
SINE_AMPLITUDE = 50e-3
SINE_ZERO_RELEASE = 2e-6  # the controller's ZERO hold after a SEL edge
SINE_SETTLE = 4e-6  # ZERO release plus two Rf Cf constants leaves the pads and reference within 0.005%
SINE_SETTLE_ANTENNA = 12e-6  # eight L/R constants of the bench antenna's ring (1.5 us), within 0.002%
SINE_PERIODS = 4  # a line fitted alongside takes up the slow drift, so four read within 0.002% of eight
SINE_MAX_STEP = 10e-9  # 100 points a period reads the pads and reference within 0.001% of 2 ns steps

# board
BOARD_CAP = 100e-9
REFERENCE_CAP = 10e-12


def sine_settle(load):
    """Start of the tone window of a read, which waits longer for an antenna's own ring."""
    return SINE_SETTLE_ANTENNA if load == "antenna" else SINE_SETTLE


def fire_times():
    """FIRE edges that the sequencer is designed to give, from the clock edge that first samples START."""
    first = math.ceil((START_AT - CLOCK_DELAY) / CLOCK_PERIOD)
    sample = CLOCK_DELAY + first * CLOCK_PERIOD + EDGE / 2
    fire_a = sample + (SYNC_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    fire_b = fire_a + (RECORD_CYCLES + GUARD_CYCLES + WAIT_CYCLES) * CLOCK_PERIOD
    return fire_a, fire_b
