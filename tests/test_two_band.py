"""Two-band divide"""

import pathlib

import numpy as np
import pytest

from saimp import measure

CASES = pathlib.Path(__file__).parent / "cases"
FIRES = (30e-6, 30e-6, 112e-6, 153e-6)
NARROW = ("pass_a_antenna.txt", "pass_b_antenna.txt")
WIDE = ("wide_a_antenna.txt", "wide_b_antenna.txt")


def load(*names):
    return [measure.read_record(CASES / name) for name in names]


def two_band(*names):
    return measure.divide_two_band(load(*names), FIRES)


def error_at(freq, z, target):
    return measure.error_pct(measure.at_frequency(freq, z, target), measure.Antenna().impedance(target))


def test_each_band_reads_the_antenna():
    narrow_a, narrow_b, wide_a, wide_b = load(*NARROW, *WIDE)
    freq, z_narrow = measure.divide(narrow_a, narrow_b, *FIRES[:2])
    freq, z_wide = measure.divide(wide_a, wide_b, *FIRES[2:])
    for target in (0.1e6, 0.2e6, 0.5e6, 0.95e6):
        assert error_at(freq, z_wide, target) == pytest.approx(0.0, abs=0.05)
    for target in (1e6, 2e6, 5e6, 15e6, 20e6):
        assert error_at(freq, z_narrow, target) == pytest.approx(0.0, abs=0.05)


def test_bins_below_1_mhz_come_from_the_wide_band():
    narrow_a, narrow_b, wide_a, wide_b = load(*NARROW, *WIDE)
    result = measure.divide_two_band([narrow_a, narrow_b, wide_a, wide_b], FIRES)
    _, z_narrow = measure.divide(narrow_a, narrow_b, *FIRES[:2])
    _, z_wide = measure.divide(wide_a, wide_b, *FIRES[2:])
    assert not result.clipped
    assert result.clipped_records == ()
    assert np.array_equal(result.from_wide, np.round(result.freq) < 1e6)
    assert not result.from_wide[np.argmin(np.abs(result.freq - 1e6))]
    assert np.array_equal(result.z[result.from_wide], z_wide[result.from_wide])
    assert np.array_equal(result.z[~result.from_wide], z_narrow[~result.from_wide])
    for target in (0.1e6, 0.6e6, 1e6, 10e6, 20e6):
        assert error_at(result.freq, result.z, target) == pytest.approx(0.0, abs=0.05)


def test_wide_excursions_are_reported():
    result = two_band(*NARROW, *WIDE)
    assert set(result.excursions) == {"wide A", "wide B"}
    low, high = measure.LINEAR_RANGE
    for name in ("wide A", "wide B"):
        least, most = result.excursions[name]
        assert low < least < 0 < 0.04 < most < high


def test_clipped_wide_record_is_flagged_and_the_narrow_band_used():
    narrow_a, narrow_b, _, _ = records = load(*NARROW, "wide_a_antenna_clipped.txt", WIDE[1])
    result = measure.divide_two_band(records, FIRES)
    _, z_narrow = measure.divide(narrow_a, narrow_b, *FIRES[:2])
    assert result.clipped
    assert result.clipped_records == ("wide A",)
    low, high = measure.LINEAR_RANGE
    least, most = result.excursions["wide A"]
    assert least < low and most > high
    least, most = result.excursions["wide B"]
    assert low < least and most < high
    assert not result.from_wide.any()
    assert np.array_equal(result.z, z_narrow)


@pytest.mark.parametrize("side", [0, 1])
def test_wide_record_just_inside_the_range_is_not_flagged(side):
    narrow_a, narrow_b, wide_a, wide_b = load(*NARROW, *WIDE)
    time, volts = wide_a
    # wide A swings mostly above its baseline, so a sign flip puts its larger side below
    volts = volts if side else -volts
    least, most = measure.divide_two_band([narrow_a, narrow_b, (time, volts), wide_b], FIRES).excursions["wide A"]
    scale = 0.99 * min(measure.LINEAR_RANGE[0] / least, measure.LINEAR_RANGE[1] / most)
    result = measure.divide_two_band([narrow_a, narrow_b, (time, volts * scale), wide_b], FIRES)
    assert not result.clipped
    result = measure.divide_two_band([narrow_a, narrow_b, (time, volts * scale * 1.03), wide_b], FIRES)
    assert result.clipped_records == ("wide A",)


def test_truncated_record_names_itself():
    with pytest.raises(measure.RecordError, match="wide B: record covers"):
        two_band(*NARROW, WIDE[0], "wide_b_antenna_truncated.txt")


def test_garbled_record_names_its_line():
    with pytest.raises(measure.RecordError, match=r"wide_a_antenna_garbled.txt:701: not a number"):
        load("wide_a_antenna_garbled.txt")


def test_four_records_and_four_fires_are_needed():
    records = load(*NARROW, *WIDE)
    with pytest.raises(measure.RecordError, match="expected 4"):
        measure.divide_two_band(records[:3], FIRES[:3])
    with pytest.raises(measure.RecordError, match="expected 4"):
        measure.divide_two_band(records, FIRES[:3])
