"""Wide V0 from the narrow records"""

import pathlib

import numpy as np
import pytest

from saimp import acquisition, measure

CASES = pathlib.Path(__file__).parent / "cases"
NARROW_FIRE = 30e-6
WIDE_FIRES = (112e-6, 153e-6)


def load(name):
    return measure.read_record(CASES / name)


def removed(name, fire):
    return measure.baseline_removed(*load(name), fire)[1]


@pytest.mark.parametrize("narrow, wide, fire", [("pass_a_antenna.txt", "wide_a_antenna.txt", WIDE_FIRES[0]),
                                                ("pass_b_antenna.txt", "wide_b_antenna.txt", WIDE_FIRES[1])])
def test_narrow_record_converts_to_the_wide_one(narrow, wide, fire):
    print(f"converting {narrow} to the wide pulse of 50 mV")
    predicted = acquisition.narrow_to_wide(removed(narrow, NARROW_FIRE)) * 50e-3
    seen = removed(wide, fire)
    peak = np.max(np.abs(seen))
    # the last us of the converted record lacks what followed the narrow record's end
    assert np.max(np.abs(predicted - seen)[:1900]) < 0.005 * peak
    assert np.max(np.abs(2 * predicted - seen)[:1900]) > 0.5 * peak


def test_specification_antenna_keeps_the_full_wide_v0():
    v0, per_volt = acquisition.wide_v0_from_narrow(load("pass_a_antenna.txt"), load("pass_b_antenna.txt"),
                                                   NARROW_FIRE, NARROW_FIRE)
    assert v0 == pytest.approx(acquisition.WIDE_V0)
    # VOUT peaks at about 2.4 V a volt of V0 (Vout - Vant adds to Vant), 120 mV at 50 mV
    assert per_volt["vout"] == pytest.approx(2.41, rel=0.02)
    assert per_volt["ant"] == pytest.approx(1.0 / acquisition.CHANNEL_GAIN, rel=0.01)


def test_a_larger_pass_a_lowers_v0_in_proportion():
    pass_a, pass_b = load("pass_a_antenna.txt"), load("pass_b_antenna.txt")
    scaled = (pass_a[0], 10 * pass_a[1])
    v0, per_volt = acquisition.wide_v0_from_narrow(scaled, pass_b, NARROW_FIRE, NARROW_FIRE)
    assert v0 < acquisition.WIDE_V0
    # the tightest bound sets v0: no node past the target, and OUT within its share of the range
    assert max(per_volt.values()) * v0 <= acquisition.WIDE_EXCURSION_TARGET * (1 + 1e-9)
    low, high = measure.LINEAR_RANGE
    wide_a = acquisition.narrow_to_wide(measure.baseline_removed(*scaled, NARROW_FIRE)[1]) * v0
    assert np.min(wide_a) >= acquisition.WIDE_RANGE_USE * low * (1 + 1e-9)
    assert np.max(wide_a) <= acquisition.WIDE_RANGE_USE * high * (1 + 1e-9)


def test_truncated_narrow_record_fails():
    short = load("wide_b_antenna_truncated.txt")
    with pytest.raises(measure.RecordError, match="narrow records"):
        acquisition.wide_v0_from_narrow(load("pass_a_antenna.txt"), short, NARROW_FIRE, WIDE_FIRES[1])


def test_ordinary_narrow_pulse_is_kept():
    v0, per_volt = acquisition.narrow_v0_from_narrow(load("pass_a_antenna.txt"), load("pass_b_antenna.txt"),
                                                     NARROW_FIRE, NARROW_FIRE)
    assert v0 == pytest.approx(acquisition.PULSE_V0)


def test_overdriving_narrow_pulse_is_lowered_to_the_target():
    pass_a, pass_b = load("pass_a_antenna.txt"), load("pass_b_antenna.txt")
    heavy = (pass_a[0], 8 * pass_a[1])
    v0, per_volt = acquisition.narrow_v0_from_narrow(heavy, pass_b, NARROW_FIRE, NARROW_FIRE)
    _, rec_a = measure.baseline_removed(*heavy, NARROW_FIRE)
    _, rec_b = measure.baseline_removed(*pass_b, NARROW_FIRE)
    vout = np.max(np.abs(rec_a + rec_b)) / acquisition.CHANNEL_GAIN
    print(f"VOUT {vout * 1e3:.0f} mV at 50 mV, V0 lowered to {v0 * 1e3:.2f} mV")
    assert vout > acquisition.WIDE_EXCURSION_TARGET
    assert per_volt["vout"] * v0 <= acquisition.WIDE_EXCURSION_TARGET * (1 + 1e-9)
    assert v0 < acquisition.PULSE_V0 * acquisition.WIDE_EXCURSION_TARGET / vout * 1.01


def test_wide_v0_follows_the_narrow_v0_it_was_read_at():
    pass_a, pass_b = load("pass_a_antenna.txt"), load("pass_b_antenna.txt")
    half = [(record[0], 0.5 * record[1]) for record in (pass_a, pass_b)]
    _, full = acquisition.wide_v0_from_narrow(pass_a, pass_b, NARROW_FIRE, NARROW_FIRE)
    _, read_half = acquisition.wide_v0_from_narrow(*half, NARROW_FIRE, NARROW_FIRE, narrow_v0=25e-3)
    assert read_half["vout"] == pytest.approx(full["vout"], rel=1e-9)
