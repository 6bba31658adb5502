"""Plasma fit to the windowed records"""

import functools
import math
import time

import numpy as np
import pytest

from saimp import acquisition, measure, plasma, zf

CALIBRATION = zf.Calibration(conductance=1 / 100e3, capacitance=10e-12, delay=-0.8e-9, open_conductance=0.3e-6,
                             open_capacitance=3e-12, skew=-0.5e-9)
TEMP = 60.0
STEP = 1.0 / measure.SAMPLE_RATE

# synthesis buffer, long enough for the slowest ring here (a 50 kHz plasma at Q 50, 0.3 ms) to die
BUFFER = 1 << 20
LEAD = 2000
SPAN = (-1200, 2100)

# the wide pair comes from a run of its own, so its FIREs are not 41 us after the narrow ones
FIRES = (30e-6, 71e-6, 253e-6, 294e-6)
NARROW = {"tau": acquisition.PULSE_TAU, "delay": acquisition.PULSE_DELAY}
WIDE = {"tau": acquisition.WIDE_TAU, "delay": acquisition.WIDE_DELAY}

SHARP = {
    "3mhz_q50": measure.Antenna(c0=10e-12, plasma_hz=3e6, collision_ratio=0.02),
    "0p2mhz_q50": measure.Antenna(c0=10e-12, plasma_hz=0.2e6, collision_ratio=0.02),
}
LOSSY = measure.Antenna(c0=8e-12, plasma_hz=0.3e6, collision_ratio=1.0)
OUTSIDE = {
    "bare_2pf": measure.Antenna(c0=2e-12, plasma_hz=0.0, collision_ratio=0.0),
    "50khz_q50": measure.Antenna(c0=10e-12, plasma_hz=0.05e6, collision_ratio=0.02),
    "50khz_0p17": measure.Antenna(c0=10e-12, plasma_hz=0.05e6, collision_ratio=0.17),
    "30mhz_q50": measure.Antenna(c0=10e-12, plasma_hz=30e6, collision_ratio=0.02),
    "30mhz_0p17": measure.Antenna(c0=10e-12, plasma_hz=30e6, collision_ratio=0.17),
}
RECOVERY = 1e-5
NOISE = 20e-6
SECONDS_PER_FIT = 2.0


def pulse(t, tau, delay, v0=1.0):
    """The generator's Gaussian derivative, starting at FIRE."""
    x = (t - delay) / tau
    return np.where(t >= 0, -v0 * x * np.exp(-(x * x - 1) / 2), 0.0)


def transfer(freq, antenna):
    """Pass B to pass A of an ideal channel, (Y_load + Yopen) / Yf, with the board capacitor in series."""
    y_load = np.zeros(freq.size, dtype=complex)
    w = 2 * np.pi * freq[1:]
    with np.errstate(divide="ignore"):
        y_load[1:] = 1 / (1 / (1j * w * acquisition.BOARD_CAP) + antenna.impedance(freq[1:]))
    return (y_load + CALIBRATION.open(freq)) / CALIBRATION.feedback(freq, TEMP)


def passes(antenna, shape):
    """Pass A and pass B of one pulse, on the ADC's instants relative to FIRE."""
    t = (np.arange(BUFFER) - LEAD) * STEP
    volts_b = pulse(t, **shape)
    freq = np.fft.rfftfreq(BUFFER, STEP)
    volts_a = np.fft.irfft(transfer(freq, antenna) * np.fft.rfft(volts_b), BUFFER)
    keep = slice(LEAD + SPAN[0], LEAD + SPAN[1] + 1)
    return t[keep], volts_a[keep], volts_b[keep]


@functools.lru_cache(maxsize=None)
def acquisition_of(antenna):
    """Narrow A, narrow B, wide A and wide B of the antenna, and their FIREs."""
    t, narrow_a, narrow_b = passes(antenna, NARROW)
    _, wide_a, wide_b = passes(antenna, WIDE)

    # scale the narrow pulse to 50 mV, and the wide one to fill 80% of the subtractor's range at most
    narrow = acquisition.PULSE_V0
    low, high = measure.LINEAR_RANGE
    use = max(max(-np.min(v) / -low, np.max(v) / high) for v in (wide_a, wide_b))
    wide = min(acquisition.WIDE_V0, 0.8 / use)
    volts = (narrow * narrow_a, narrow * narrow_b, wide * wide_a, wide * wide_b)
    return [(fire + t, v) for fire, v in zip(FIRES, volts)], list(FIRES)


def start_off(antenna, c0, plasma_hz, collision):
    return measure.Antenna(c0=antenna.c0 * c0, plasma_hz=antenna.plasma_hz * plasma_hz,
                           collision_ratio=antenna.collision_ratio * collision)


def timed_fit(antenna, **options):
    records, fires = acquisition_of(antenna)
    begin = time.process_time()
    result = plasma.fit(records, fires, CALIBRATION, TEMP, **options)
    seconds = time.process_time() - begin
    errors = ", ".join(f"{name} {value:+.2e}" for name, value in result.relative_errors(antenna).items())
    print(f"{antenna}: {errors}; standard errors C0 {result.c0_error:.2e}, plasma {result.plasma_hz_error:.2e}, "
          f"collision {result.collision_rate_error:.2e}; in band {result.resonance_in_band}, resolved "
          f"{result.collision_resolved}; misfit {result.misfit:.2e} ({result.misfit_floors:.3g} floors); "
          f"{result.iterations} iterations, {seconds:.2f} s")
    return result, seconds


def windows(records, fires, first):
    _, volts_a = measure.baseline_removed(*records[first], fires[first])
    _, volts_b = measure.baseline_removed(*records[first + 1], fires[first + 1])
    return volts_a, volts_b


@pytest.mark.parametrize("antenna", [*SHARP.values(), LOSSY], ids=[*SHARP, "lossy_0p3mhz"])
def test_window_prediction_matches_the_records(antenna):
    records, fires = acquisition_of(antenna)
    freq = np.fft.rfftfreq(2000, STEP)
    rings = []
    for first, band, limit in ((0, (1e6, 20e6), 1e-8), (2, (0.1e6, 0.95e6), 1e-5)):
        volts_a, volts_b = windows(records, fires, first)
        predicted = plasma.pass_a_prediction(volts_b, antenna, CALIBRATION, TEMP)
        keep = (freq >= band[0] - 1) & (freq <= band[1] + 1)
        error = np.max(np.abs(np.fft.rfft(predicted)[keep] / np.fft.rfft(volts_a)[keep] - 1))
        rings.append(abs(volts_a[-1]) / np.max(np.abs(volts_a)))
        print(f"{measure.TWO_BAND_RECORDS[first]}: prediction within {error:.2e}, "
              f"last sample {rings[-1]:.1e} of the peak")
        assert error < limit

    # the sharp resonances still ring at the end of the window
    if antenna in SHARP.values():
        assert max(rings) > 1e-3


@pytest.mark.parametrize("name", sorted(SHARP))
@pytest.mark.parametrize("factors", [(1.1, 0.9, 1.1), (0.9, 1.1, 0.9), (1.5, 0.5, 1.5), (0.5, 1.5, 0.5)],
                         ids=["10pct", "minus_10pct", "50pct", "minus_50pct"])
def test_sharp_resonance_is_recovered_from_an_offset_start(name, factors):
    antenna = SHARP[name]
    result, seconds = timed_fit(antenna, start=start_off(antenna, *factors))
    for value in result.relative_errors(antenna).values():
        assert abs(value) < RECOVERY
    assert result.resonance_in_band and result.collision_resolved and result.consistent
    assert result.agrees_with(antenna)
    assert seconds < SECONDS_PER_FIT


@pytest.mark.parametrize("name", sorted(SHARP))
def test_sharp_resonance_is_recovered_from_the_per_bin_start(name):
    antenna = SHARP[name]
    result, seconds = timed_fit(antenna)
    for value in result.relative_errors(antenna).values():
        assert abs(value) < RECOVERY
    assert result.resonance_in_band and result.collision_resolved
    assert result.plasma_hz_error < plasma.PLASMA_TARGET and result.collision_rate_error < plasma.COLLISION_TARGET
    assert result.antenna().plasma_hz == pytest.approx(antenna.plasma_hz, rel=RECOVERY)
    assert result.antenna().collision_ratio == pytest.approx(antenna.collision_ratio, rel=RECOVERY)
    assert seconds < SECONDS_PER_FIT


def test_narrow_band_alone_recovers_a_thin_plasma():
    antenna = SHARP["0p2mhz_q50"]
    result, _ = timed_fit(antenna, use_wide=False)
    assert not result.use_wide
    for value in result.relative_errors(antenna).values():
        assert abs(value) < RECOVERY


@pytest.mark.parametrize("name", sorted(SHARP))
def test_twice_the_collision_rate_held_does_not_fit(name):
    antenna = SHARP[name]
    wp = 2 * math.pi * antenna.plasma_hz
    result, _ = timed_fit(antenna, hold={"collision_rate": 2 * antenna.collision_ratio * wp})
    assert result.held == ("collision_rate",)
    assert result.collision_rate == 2 * antenna.collision_ratio * wp
    assert not result.collision_resolved
    assert result.misfit_floors > 2 * plasma.CONSISTENT_LIMIT
    assert not result.consistent


@pytest.mark.parametrize("name", sorted(SHARP))
def test_twice_the_collision_rate_is_told_apart(name):
    antenna = SHARP[name]
    result, _ = timed_fit(antenna)
    twice = measure.Antenna(c0=antenna.c0, plasma_hz=antenna.plasma_hz, collision_ratio=2 * antenna.collision_ratio)
    assert result.agrees_with(antenna)
    assert not result.agrees_with(twice)
    assert abs(result.relative_errors(twice)["collision_ratio"]) > 10 * result.collision_ratio_error


def conjugated(records, fires):
    """Records whose windowed spectra are the conjugates of the originals (the window reversed)."""
    flipped = []
    for (time_axis, volts), fire in zip(records, fires):
        _, window = measure.baseline_removed(time_axis, volts, fire)
        reversed_window = np.roll(window[::-1], 1)
        index = np.round((time_axis - fire) / STEP).astype(int)
        out = np.zeros_like(volts)
        inside = (index >= 0) & (index < window.size)
        out[inside] = reversed_window[index[inside]]
        flipped.append((time_axis, out))
    return flipped


@pytest.mark.parametrize("change", ["conjugated", "swapped"])
def test_a_swapped_phase_sign_does_not_fit(change):
    antenna = SHARP["3mhz_q50"]
    records, fires = acquisition_of(antenna)
    if change == "conjugated":
        records = conjugated(records, fires)
        _, check = measure.baseline_removed(*records[0], fires[0])
        _, original = measure.baseline_removed(*acquisition_of(antenna)[0][0], fires[0])
        assert np.allclose(np.fft.rfft(check), np.conj(np.fft.rfft(original)), rtol=0, atol=1e-12)
    else:
        records = [records[1], records[0], records[3], records[2]]
        fires = [fires[1], fires[0], fires[3], fires[2]]
    result = plasma.fit(records, fires, CALIBRATION, TEMP, start=antenna)
    errors = ", ".join(f"{name} {value:+.3g}" for name, value in result.relative_errors(antenna).items())
    print(f"{change}: misfit {result.misfit:.3g} ({result.misfit_floors:.3g} floors), {errors}")
    assert not result.consistent
    assert not result.agrees_with(antenna)


@pytest.mark.parametrize("name", sorted(OUTSIDE))
def test_no_resonance_in_the_band_is_flagged(name):
    antenna = OUTSIDE[name]
    result, _ = timed_fit(antenna)
    assert not result.resonance_in_band
    assert result.consistent
    assert abs(result.relative_errors(antenna)["c0"]) < RECOVERY
    if not antenna.bare:
        assert abs(result.relative_errors(antenna)["plasma_hz"]) < RECOVERY


RESOLVED_BY_THE_FLOOR = {
    "50khz_0p17": "the collision term is 1.6 deg at 0.1 MHz at a collision ratio of 0.17 (0.19 deg at Q 50), "
                  "so a 0.05% floor resolves the collision rate to 2.4%",
    "30mhz_q50": "the collision term is 3.1 deg at 20 MHz and 31 deg at 1 MHz, not 0.003 deg, so a 0.05% floor "
                 "resolves the collision rate to 0.012%",
    "30mhz_0p17": "the collision term is 26 deg at 20 MHz, so a 0.05% floor resolves the collision rate to 0.004%",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=RESOLVED_BY_THE_FLOOR[name]))
    if name in RESOLVED_BY_THE_FLOOR else name for name in sorted(OUTSIDE)])
def test_collision_rate_outside_the_band_is_flagged_unresolved(name):
    result, _ = timed_fit(OUTSIDE[name])
    assert not result.collision_resolved
    assert result.collision_rate_error > plasma.COLLISION_TARGET


CORRELATED_NOISE = ("pass B's noise reaches the predicted pass A through the board capacitor's loop and the "
                    "baseline line, which ties the bins together, while the fit weighs them as independent")


@pytest.mark.parametrize("antenna", [
    pytest.param(LOSSY, id="lossy_0p3mhz"),
    pytest.param(measure.Antenna(), id="specification",
                 marks=pytest.mark.xfail(strict=True, reason=CORRELATED_NOISE)),
    pytest.param(SHARP["0p2mhz_q50"], id="0p2mhz_q50",
                 marks=pytest.mark.xfail(strict=True, reason=CORRELATED_NOISE)),
])
def test_noisy_records_fit_within_their_errors(antenna):
    records, fires = acquisition_of(antenna)
    worst = 0.0
    for seed in range(6):
        generator = np.random.default_rng(seed)
        noisy = [(time_axis, volts + NOISE * generator.standard_normal(volts.size)) for time_axis, volts in records]
        result = plasma.fit(noisy, fires, CALIBRATION, TEMP)
        spread = {"c0": result.c0_error, "plasma_hz": result.plasma_hz_error,
                  "collision_ratio": result.collision_ratio_error}
        sigmas = {name: value / spread[name] for name, value in result.relative_errors(antenna).items()}
        print(f"seed {seed}: " + ", ".join(f"{name} {value:+.1f} standard errors" for name, value in sigmas.items())
              + f"; misfit {result.misfit_floors:.2f} floors")
        assert result.consistent
        worst = max(worst, *(abs(value) for value in sigmas.values()))
    assert worst < 4


def test_truncated_bins_follow_the_divide():
    antenna = SHARP["3mhz_q50"]
    records, fires = acquisition_of(antenna)
    two_band = measure.divide_two_band(records, fires)
    result = plasma.fit(records, fires, CALIBRATION, TEMP, use_wide=not two_band.clipped)
    begin = time.process_time()
    mask = plasma.truncated_bins(result, records, fires, CALIBRATION, TEMP)
    freq, predicted = plasma.truncation_error(result, records, fires, CALIBRATION, TEMP)
    seconds = time.process_time() - begin
    assert np.array_equal(freq, two_band.freq)
    assert mask.shape == two_band.freq.shape and not mask[0]

    # compare the ideal divide's own error, bin by bin, with the prediction from the fit
    band = (freq >= 0.1e6 - 1) & (freq <= 20e6 + 1)
    z = zf.antenna_impedance(CALIBRATION, freq[band], two_band.z[band], TEMP)
    actual = z / antenna.impedance(freq[band]) - 1
    at_resonance = int(np.argmin(np.abs(freq[band] - antenna.plasma_hz)))
    print(f"|Z| at the resonance {100 * (abs(1 + actual[at_resonance]) - 1):+.2f}%, "
          f"{np.count_nonzero(mask[band])} of {np.count_nonzero(band)} band bins flagged, {seconds:.2f} s")
    assert np.max(np.abs(predicted[band] - actual)) < 1e-6
    assert np.array_equal(mask[band], np.abs(actual) > plasma.TRUNCATION_LIMIT)
    assert mask[band][at_resonance]
    assert not mask[np.argmin(np.abs(freq - 15e6))]


def test_specification_antenna_has_no_truncated_bin_in_the_band():
    antenna = measure.Antenna()
    records, fires = acquisition_of(antenna)
    result, _ = timed_fit(antenna)
    mask = plasma.truncated_bins(result, records, fires, CALIBRATION, TEMP)
    freq = measure.divide_two_band(records, fires).freq
    band = (freq >= 0.1e6 - 1) & (freq <= 20e6 + 1)
    assert not mask[band].any()


def test_truncated_record_names_itself():
    records, fires = acquisition_of(SHARP["3mhz_q50"])
    time_axis, volts = records[3]
    short = time_axis < fires[3] + 12e-6
    records = [*records[:3], (time_axis[short], volts[short])]
    with pytest.raises(measure.RecordError, match="wide B: record covers"):
        plasma.fit(records, fires, CALIBRATION, TEMP)


def test_garbled_record_names_itself():
    records, fires = acquisition_of(SHARP["3mhz_q50"])
    time_axis, volts = records[0]
    volts = volts.copy()
    volts[1500] = np.nan
    with pytest.raises(measure.RecordError, match="narrow A: non-finite sample"):
        plasma.fit([(time_axis, volts), *records[1:]], fires, CALIBRATION, TEMP)
    with pytest.raises(measure.RecordError, match="narrow B: time and voltage columns differ"):
        plasma.fit([records[0], (records[1][0], records[1][1][:-5]), *records[2:]], fires, CALIBRATION, TEMP)


def test_four_records_and_four_fires_are_needed():
    records, fires = acquisition_of(SHARP["3mhz_q50"])
    with pytest.raises(measure.RecordError, match="expected 4"):
        plasma.fit(records[:3], fires, CALIBRATION, TEMP)
    with pytest.raises(measure.RecordError, match="narrow A: FIRE time"):
        plasma.fit(records, [math.nan, *fires[1:]], CALIBRATION, TEMP)


def test_fit_that_runs_out_of_iterations_fails(monkeypatch):
    antenna = SHARP["3mhz_q50"]
    records, fires = acquisition_of(antenna)
    monkeypatch.setattr(plasma, "ITERATIONS", 1)
    with pytest.raises(plasma.PlasmaFitError, match="did not converge"):
        plasma.fit(records, fires, CALIBRATION, TEMP, start=start_off(antenna, 1.5, 0.5, 1.5))


def test_start_and_hold_are_checked():
    records, fires = acquisition_of(SHARP["3mhz_q50"])
    with pytest.raises(plasma.PlasmaFitError, match="can't hold"):
        plasma.fit(records, fires, CALIBRATION, TEMP, hold={"inductance": 1.0})
    with pytest.raises(plasma.PlasmaFitError, match="start"):
        plasma.fit(records, fires, CALIBRATION, TEMP, start=(1e-11, 1e3, 1e5))
