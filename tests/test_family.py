"""Family of antennas"""

import pathlib

import pytest

from saimp import family, measure

FAMILY = pathlib.Path(__file__).parent / "cases/antennas.csv"


def test_family_covers_its_ranges():
    antennas = family.read(FAMILY)
    print(f"{len(antennas)} antennas in {FAMILY.name}")
    assert len(antennas) >= 12
    bare = [a.c0 for a in antennas.values() if a.bare]
    plasmas = [a for a in antennas.values() if not a.bare]
    assert min(bare) <= 2e-12 and max(bare) >= 20e-12
    assert min(a.c0 for a in plasmas) <= 5e-12 and max(a.c0 for a in plasmas) >= 20e-12
    in_band = [a.plasma_hz for a in plasmas if family.fit_judged(a)]
    assert min(in_band) <= 0.2e6 and max(in_band) >= 10e6
    ratios = [a.collision_ratio for a in plasmas]
    assert min(ratios) <= 0.02 and max(ratios) >= 1
    sharp = {a.plasma_hz for a in plasmas if family.quality(a) >= 50}
    assert {0.2e6, 3e6} <= sharp
    assert any(a.plasma_hz == 50e3 for a in plasmas) and any(a.plasma_hz == 30e6 for a in plasmas)


@pytest.mark.parametrize("antenna, band, fit", [
    (measure.Antenna(2e-12, 0, 0), True, False),
    (measure.Antenna(10e-12, 3e6, 0.02), False, True),
    (measure.Antenna(10e-12, 0.2e6, 0.34), True, True),
    (measure.Antenna(10e-12, 0.3e6, 0.2), False, True),
    (measure.Antenna(10e-12, 0.6e6, 0.1), True, True),
    (measure.Antenna(10e-12, 0.6e6, 0.09), False, True),
    (measure.Antenna(10e-12, 50e3, 0.17), False, False),
    (measure.Antenna(10e-12, 30e6, 0.17), True, False),
])
def test_rows_judge_the_antennas_whose_ring_dies_in_the_record(antenna, band, fit):
    assert family.band_judged(antenna) is band
    assert family.fit_judged(antenna) is fit


@pytest.mark.parametrize("text, message", [
    ("spec, 10e-12, 0.617e6\n", "expected a name and three numbers"),
    ("spec, 10e-12, 0.617e6, O.17\n", "could not convert|expected"),
    ("spec, -1e-12, 0.617e6, 0.17\n", "c0"),
    ("a, 1e-12, 0, 0\na, 2e-12, 0, 0\n", "given twice"),
    ("# only a comment\n", "no antennas"),
])
def test_garbled_family_fails(tmp_path, text, message):
    path = tmp_path / "family.csv"
    path.write_text(text)
    with pytest.raises(family.FamilyError, match=message):
        family.read(path)


def test_missing_family_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        family.read(tmp_path / "none.csv")
