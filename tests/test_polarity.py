"""Records of opposed pulses"""

import math

import numpy as np
import pytest

from saimp import measure, plasma, polarity
from test_plasma import CALIBRATION, SHARP, TEMP, acquisition_of

FIRES = (21.3e-6, 62.3e-6)
TAU = 20e-9

# even-order distortion of the readout, 2.5% at 50 mV
SQUARE = 0.5


def pulse_record(v0, square=0.0):
    """A Gaussian derivative at each FIRE with a distortion SQUARE x^2, on an uneven time grid as ngspice writes it."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-9, 4e-9, 60000)
    time = np.cumsum(steps)
    volts = np.full(time.size, 0.9)
    linear = np.zeros(time.size)
    for fire in FIRES:
        x = (time - fire - 300e-9) / TAU
        linear += -v0 * x * np.exp(-(x * x - 1) / 2)
    return time, volts + linear + square * linear**2, linear


def distorted(records):
    """Each narrow record read through the readout's even-order distortion."""
    return [(time, volts + SQUARE * volts**2) for time, volts in records]


def test_opposed_pulses_give_the_linear_record():
    time, plus, linear = pulse_record(50e-3, SQUARE)
    _, minus, _ = pulse_record(-50e-3, SQUARE)
    combined_time, combined = polarity.opposed((time, plus), (time, minus), FIRES)
    expected = np.interp(combined_time, time, linear)
    print(f"largest error {np.max(np.abs(combined - expected)) * 1e6:.3f} uV of a 50 mV pulse")
    assert combined_time.size == 2 * 2800
    assert np.all(np.diff(combined_time) > 0)
    assert np.max(np.abs(combined - expected)) < 1e-9

    # the distortion itself is large enough to see
    single = np.interp(combined_time, time, plus) - 0.9
    assert np.max(np.abs(single - expected)) > 1e-4


def test_opposed_records_fit_the_sharp_resonance():
    antenna = SHARP["3mhz_q50"]
    records, fires = acquisition_of(antenna)
    plus = distorted(records[:2])
    minus = distorted([(time, -volts) for time, volts in records[:2]])

    # the distorted narrow records alone miss the collision rate
    single = plasma.fit([*plus, *records[2:]], fires, CALIBRATION, TEMP)
    single_error = single.relative_errors(antenna)["collision_ratio"]
    print(f"one polarity: collision rate {100 * single_error:+.2f}%")
    assert abs(single_error) > 0.05

    narrow = [polarity.opposed(plus[index], minus[index], [fires[index]]) for index in range(2)]
    result = plasma.fit([*narrow, *records[2:]], fires, CALIBRATION, TEMP)
    errors = result.relative_errors(antenna)
    print("opposed pulses: " + ", ".join(f"{name} {100 * value:+.4f}%" for name, value in errors.items()))
    assert all(abs(value) < 1e-4 for value in errors.values())


def test_one_record_twice_is_refused():
    time, plus, _ = pulse_record(50e-3, SQUARE)
    with pytest.raises(measure.RecordError, match="FIRE 1: the records are not opposed"):
        polarity.opposed((time, plus), (time, plus), FIRES)


@pytest.mark.xfail(strict=True, reason="the guard admits a sum of up to half the difference, because the "
                   "readout's even-order response at ss_cold reaches 0.40 of it, so a 50 and -20 mV pair passes")
def test_a_halved_pulse_is_refused():
    time, plus, _ = pulse_record(50e-3)
    _, minus, _ = pulse_record(-20e-3)
    with pytest.raises(measure.RecordError, match="not opposed"):
        polarity.opposed((time, plus), (time, minus), FIRES)


def test_a_pulse_a_fifth_as_large_is_refused():
    time, plus, _ = pulse_record(50e-3)
    _, minus, _ = pulse_record(-10e-3)
    with pytest.raises(measure.RecordError, match="not opposed"):
        polarity.opposed((time, plus), (time, minus), FIRES)


def test_short_or_garbled_records_are_refused():
    time, plus, _ = pulse_record(50e-3)
    _, minus, _ = pulse_record(-50e-3)
    keep = time < FIRES[1] + 10e-6
    with pytest.raises(measure.RecordError, match="needs"):
        polarity.opposed((time, plus), (time[keep], minus[keep]), FIRES)
    broken = minus.copy()
    broken[100] = math.nan
    with pytest.raises(measure.RecordError, match="negative pulse: non-finite"):
        polarity.opposed((time, plus), (time, broken), FIRES)
    with pytest.raises(measure.RecordError, match="FIRE times must be finite"):
        polarity.opposed((time, plus), (time, minus), [FIRES[0], math.inf])
    with pytest.raises(measure.RecordError, match="overlaps"):
        polarity.opposed((time, plus), (time, minus), [FIRES[0], FIRES[0] + 10e-6])
