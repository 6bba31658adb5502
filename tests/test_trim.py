"""Trim search"""

import json
import math
import pathlib

import pytest

from saimp import measure, trim

CASES = json.loads((pathlib.Path(__file__).parent / "cases" / "trim_cases.json").read_text())
FREQ = 1e6
W = 2 * math.pi * FREQ
Y_REF = 1j * W * 10e-12


def linear_channel(unit_scale, zero_at, open_pf, open_us):
    """A channel whose feedback capacitor grows by one scaled unit per code."""
    unit = trim.UNIT_NOMINAL * unit_scale
    cf_zero = measure.CF_NOMINAL - zero_at * unit
    y_open = 1j * W * open_pf * 1e-12 + open_us * 1e-6
    y_nominal = 1 / measure.zf_nominal(FREQ)
    calls = []

    def gain(code):
        return y_nominal / (1 / measure.RF_NOMINAL + 1j * W * (cf_zero + code * unit))

    def read(load, code):
        assert code in trim.CODES
        calls.append((load, code))
        return gain(code) * ((Y_REF if load == "ref" else 0) + y_open)

    def residual(code):
        return trim.residual_pct(gain(code))

    return read, residual, y_open, calls


@pytest.mark.parametrize("case", CASES["linear"], ids=lambda case: case["name"])
def test_search_finds_the_known_code(case):
    read, residual, y_open, calls = linear_channel(case["unit_scale"], case["zero_at"], case["open_pf"], case["open_us"])
    known = min(trim.CODES, key=lambda code: abs(residual(code)))
    result = trim.search(read, Y_REF)
    assert result.code == known
    assert result.residual_pct == pytest.approx(residual(known), abs=1e-9)
    assert calls[-1] == ("open", known)
    assert result.y_open == pytest.approx(read("open", known))
    assert len(calls) <= 7


def test_search_from_twelve_codes_away_in_both_directions():
    for scale, zero_at in ((0.85, 4.0), (1.15, 4.0), (0.85, 28.0), (1.15, 28.0)):
        read, residual, _, _ = linear_channel(scale, zero_at, 0.0, 0.0)
        assert trim.search(read, Y_REF).code == int(zero_at)


@pytest.mark.parametrize("zero_at, distinct", [(9.2, 4), (9.45, 5)])
def test_search_reads_the_neighbour_only_when_close(zero_at, distinct):
    read, residual, _, calls = linear_channel(1.0, zero_at, 0.0, 0.0)
    result = trim.search(read, Y_REF)
    assert result.code == min(trim.CODES, key=lambda code: abs(residual(code)))
    assert len(set(calls)) == distinct


def test_search_rejects_a_dead_read():
    with pytest.raises(trim.TrimError):
        trim.search(lambda load, code: 0j, Y_REF)
    with pytest.raises(trim.TrimError):
        trim.search(lambda load, code: complex("nan"), Y_REF)


def test_nominal_slope_is_one_step():
    assert trim.nominal_slope_pct() == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("case", CASES["worst"], ids=lambda case: ",".join(case["errors"]))
def test_worst_corner_in_either_order(case):
    assert measure.worst(case["errors"]) == case["worst"]


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst({"tt": float("nan"), "ss_cold": 1.0})
