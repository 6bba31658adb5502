"""Feedback calibration"""

import math

import numpy as np
import pytest

from saimp import measure, zf

TONES = np.array([0.2e6, 1e6, 10e6])
G, C, D = 1 / 109.8e3, 10.3e-12, -0.9e-9
OPEN_G, OPEN_C, SKEW = 0.35e-6, 3.1e-12, -0.65e-9


def reference(freq):
    w = 2 * np.pi * np.asarray(freq)
    return 1 / (1 / (1j * w * 100e-9) + 1 / (1j * w * 10e-12))


def open_pads(freq, open_g=OPEN_G, open_c=OPEN_C, skew=SKEW, c=C):
    w = 2 * np.pi * freq
    return open_g + w * w * skew * c + 1j * w * open_c


def ratios(g=G, c=C, d=D, open_g=OPEN_G, open_c=OPEN_C, skew=SKEW, freq=TONES):
    """B/A of the reference and open reads of a channel with a known Zf."""
    w = 2 * np.pi * freq
    y_feedback = (g + 1j * w * c) * np.exp(1j * w * d)
    y_open = open_pads(freq, open_g, open_c, skew, c)
    return y_feedback / (reference(freq) + y_open), y_feedback / y_open


def calibrated(**known):
    ratio_ref, ratio_open = ratios(**known)
    return zf.calibrate(TONES, ratio_ref, ratio_open, reference(TONES))


def test_known_feedback_is_recovered():
    result = calibrated()
    print(f"G {result.conductance:.6e} S, C {result.capacitance:.6e} F, D {result.delay:.4e} s, skew {result.skew:.4e} s")
    assert result.conductance == pytest.approx(G, rel=1e-9)
    assert result.capacitance == pytest.approx(C, rel=1e-9)
    assert result.delay == pytest.approx(D, rel=1e-7)
    assert result.open_conductance == pytest.approx(OPEN_G, rel=1e-7)
    assert result.open_capacitance == pytest.approx(OPEN_C, rel=1e-9)
    assert result.skew == pytest.approx(SKEW, rel=1e-7)
    assert result.misfit < 1e-8


def test_twice_the_conductance_is_seen():
    result = calibrated(g=2 * G)
    assert result.conductance == pytest.approx(2 * G, rel=1e-9)
    assert abs(result.conductance / G - 1) > 0.5


def test_flipped_delay_is_seen():
    result = calibrated(d=-D)
    assert result.delay == pytest.approx(-D, rel=1e-7)
    assert result.delay > 0


def test_antenna_is_recovered_at_trim_and_at_a_corner():
    freq = np.array([0.1e6, 0.6e6, 20e6])
    y_antenna = 1 / (2e3 + 1 / (1j * 2 * np.pi * freq * 8e-12))
    result = calibrated()
    for temp in (27.0, -40.0, 125.0):
        w = 2 * np.pi * freq
        y_feedback = (G * zf.rf_ratio(temp) + 1j * w * C) * np.exp(1j * w * D)
        ratio = y_feedback / (y_antenna + open_pads(freq))
        assert result.impedance(freq, ratio, temp) == pytest.approx(1 / y_antenna, rel=1e-8)

    # through the divide's Zf,nom B/A and the board capacitor, read at 125 C
    board = 1 / (1j * 2 * np.pi * freq * 100e-9)
    y_feedback = (G * zf.rf_ratio(125.0) + 1j * w * C) * np.exp(1j * w * D)
    ratio_board = y_feedback / (1 / (1 / y_antenna + board) + open_pads(freq))
    divided = measure.zf_nominal(freq) * ratio_board
    assert zf.antenna_impedance(result, freq, divided, 125.0) == pytest.approx(1 / y_antenna, rel=1e-8)

    # the wrong temperature is not hidden at 0.1 MHz
    wrong = result.impedance(freq, ratio, 27.0)
    assert abs(abs(wrong[0]) * abs(y_antenna[0]) - 1) > 0.01


def test_skew_is_not_taken_for_a_delay():
    result = calibrated(skew=0.0)
    assert result.skew == pytest.approx(0.0, abs=1e-15)
    assert result.delay == pytest.approx(D, rel=1e-7)
    result = calibrated(d=0.0)
    assert result.delay == pytest.approx(0.0, abs=1e-15)
    assert result.skew == pytest.approx(SKEW, rel=1e-7)


def test_rf_ratio_follows_the_kit():
    assert zf.rf_ratio(27.0) == 1.0
    assert zf.rf_ratio(125.0) == pytest.approx(0.943, abs=0.002)
    assert zf.rf_ratio(-40.0) == pytest.approx(1.029, abs=0.002)


def test_missing_or_non_finite_input_fails():
    ratio_ref, ratio_open = ratios()
    y_ref = reference(TONES)
    with pytest.raises(zf.ZfError, match="reference ratios has 2 values"):
        zf.calibrate(TONES, ratio_ref[:2], ratio_open, y_ref)
    with pytest.raises(zf.ZfError, match="open ratios must be a non-empty list"):
        zf.calibrate(TONES, ratio_ref, [], y_ref)
    bad = ratio_open.copy()
    bad[1] = complex("nan")
    with pytest.raises(zf.ZfError, match="non-finite"):
        zf.calibrate(TONES, ratio_ref, bad, y_ref)
    with pytest.raises(zf.ZfError, match="two or more distinct"):
        zf.calibrate(TONES[:1], ratio_ref[:1], ratio_open[:1], y_ref[:1])
    with pytest.raises(zf.ZfError, match="finite"):
        zf.rf_ratio(math.inf)
    with pytest.raises(zf.ZfError, match="delay must be a finite number"):
        zf.Calibration(G, C, math.nan, OPEN_G, OPEN_C)
    with pytest.raises(zf.ZfError, match="zero or non-finite"):
        calibrated().impedance(TONES, [1, 0, 1], 27.0)


def test_tones_are_separated_with_a_line():
    time = np.arange(0, 20e-6, 1e-9)
    volts = 0.3 + 2e3 * time + 0.02 * np.cos(2 * np.pi * 0.2e6 * time - 0.4) + 0.01 * np.sin(2 * np.pi * 10e6 * time)
    found = zf.tones(time, volts, [0.2e6, 10e6], 5e-6, 15e-6)
    assert found[0.2e6] == pytest.approx(0.02 * np.exp(-0.4j), abs=1e-9)
    assert found[10e6] == pytest.approx(-0.01j, abs=1e-9)
    with pytest.raises(zf.ZfError, match="not a whole number"):
        zf.tones(time, volts, [0.25e6], 5e-6, 15e-6)


def reads(freq=TONES):
    """The trim's 1 MHz reads (Yf,nom A/B) and the extra tones' B/A, from a channel with a known Zf."""
    ratio_ref, ratio_open = ratios(freq=freq)
    one_mhz = {"ref": 1 / (measure.zf_nominal(1e6) * ratio_ref[1]), "open": 1 / (measure.zf_nominal(1e6) * ratio_open[1])}
    extra = {"ref": {freq[0]: ratio_ref[0], freq[2]: ratio_ref[2]},
             "open": {freq[0]: ratio_open[0], freq[2]: ratio_open[2]}}
    return one_mhz, extra


def test_reads_at_the_kept_code_give_the_known_feedback():
    one_mhz, extra = reads()
    result = zf.calibrate_from_reads(one_mhz, extra, reference)
    assert result.conductance == pytest.approx(G, rel=1e-9)
    assert result.delay == pytest.approx(D, rel=1e-7)


def test_reads_of_unlike_loads_or_tones_fail():
    one_mhz, extra = reads()
    with pytest.raises(zf.ZfError, match="not open and ref"):
        zf.calibrate_from_reads({"ref": one_mhz["ref"]}, extra, reference)
    extra["open"] = {TONES[0]: extra["open"][TONES[0]]}
    with pytest.raises(zf.ZfError, match="differ"):
        zf.calibrate_from_reads(one_mhz, extra, reference)
