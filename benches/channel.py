#!/usr/bin/env python3
"""saimp channel bench"""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import channel_decks as channel  # noqa: E402
from saimp import acquisition, family, measure, plasma, polarity, zf  # noqa: E402

BAND_MHZ = [0.1, 0.2, 0.5, 0.6, 2, 5, 15, 20]
BAND_LOW = 0.1e6
BAND_HIGH = 20e6
SMALL_V0 = 10e-3
LINEARITY_CODE = 16

# denser plasmas read beside the antenna in the two-band acquisition, the last a sharp one of the family
DENSE_PLASMAS = [(2e6, "2mhz"), (10e6, "10mhz")]
DENSE_COLLISION = 0.17
SHARP_PLASMA = "dense_3mhz_q50"
NARROW_REPEATS = 2
NARROW_KEEP = 0.95
DIE_TEMPERATURE_ERROR = 5.0
FAMILY_FILE = pathlib.Path(__file__).resolve().parents[1] / "tests/cases/antennas.csv"

FIGURES = {}

# antenna options that make passes to the bench through signoff
ANTENNA_ENVIRONMENT = {"c0": "SAIMP_C0", "plasma_hz": "SAIMP_PLASMA_HZ", "collision_ratio": "SAIMP_COLLISION"}


def say(text):
    print(f"channel: {text}", flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise channel.ChannelError(f"{name} is not finite")
    FIGURES[name] = float(value)
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise channel.ChannelError(f"{name} is not set; run this bench through signoff")
    return value


def spice_number(text):
    """A number as SPICE writes it (6p, 1.5e6, 0.05)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    word = text.strip().lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[:-len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None


def antenna_options(parser):
    parser.add_argument("--c0", type=float, default=measure.Antenna.c0, help="antenna C0 in farads")
    parser.add_argument("--plasma-hz", dest="plasma_hz", type=float, default=measure.Antenna.plasma_hz,
                        help="plasma frequency in Hz, 0 for a bare C0")
    parser.add_argument("--collision-ratio", dest="collision_ratio", type=float,
                        default=measure.Antenna.collision_ratio,
                        help="collision rate as a fraction of the plasma angular frequency")


def antenna_from(args, env=os.environ):
    """The antenna of the command line, where the environment (make sim C0=...) does not name one."""
    values = {}
    for field, variable in ANTENNA_ENVIRONMENT.items():
        text = env.get(variable, "")
        values[field] = spice_number(text) if text.strip() else getattr(args, field)
    return measure.Antenna(**values)


def open_subtracted(result, freq, z_read):
    """Antenna impedance from a divided reading, less the open admittance and the board capacitor."""
    z_board = 1.0 / (2j * np.pi * freq * channel.BOARD_CAP)
    # the open read is capacitive, so its susceptance scales with frequency
    y_open = result.y_open.real + 1j * result.y_open.imag * freq / 1e6
    return measure.subtract_open(z_read, y_open) - z_board


def band_impedance(calibration, freq, z_read, die_temp):
    """Antenna impedance over the band, with Zf as stored at trim and taken at the die temperature."""
    try:
        return zf.antenna_impedance(calibration, freq, z_read, die_temp)
    except zf.ZfError as error:
        raise channel.ChannelError(f"band: {error}") from None


def phase_deg(value):
    return float(np.degrees(np.angle(value)))


def linearity(conditions, antenna):
    """The divided reading at 1 MHz with the designed pulse and a fifth of it, at one code."""
    readings = {}
    for v0 in (channel.PULSE_V0, SMALL_V0):
        say(f"acquisition with V0 = {v0 * 1e3:.0f} mV at code {LINEARITY_CODE}")
        tag = f"acq_{v0 * 1e3:.0f}mv"
        columns = channel.acquisition(conditions, LINEARITY_CODE, antenna, tag=tag, v0=v0)
        check_fire(columns, conditions)
        out = (columns["time"], columns["out"])
        fire_a, fire_b = channel.fire_times()
        freq, z = measure.divide(out, out, fire_a, fire_b)
        readings[v0] = measure.at_frequency(freq, z, 1e6)
        say(f"V0 {v0 * 1e3:.0f} mV: |Z| {abs(readings[v0]) / 1e3:.4f} kOhm, phase {phase_deg(readings[v0]):.3f} deg")
    large, small = readings[channel.PULSE_V0], readings[SMALL_V0]
    figure("amplitude_gain_diff_pct", 100.0 * (abs(large) / abs(small) - 1.0))
    figure("amplitude_phase_diff_deg", phase_deg(large / small))


def check_fire(columns, conditions, wide=False):
    """FIRE rose once a pass at the designed times, with WIDE high in a wide acquisition and low otherwise.

    Returns the largest error of FIRE's edge.
    """
    fires = channel.crossings(columns["time"], columns["fire"], conditions.vdd / 2)
    designed = channel.fire_times()
    if len(fires) != len(designed):
        raise channel.ChannelError(f"FIRE rose {len(fires)} times, expected {len(designed)}")
    fire_error = max(abs(seen - want) for seen, want in zip(fires, designed))
    say("FIRE at " + ", ".join(f"{seen * 1e6:.4f}" for seen in fires) + " us, designed "
        + ", ".join(f"{want * 1e6:.4f}" for want in designed) + " us")
    if fire_error > channel.FIRE_TOLERANCE:
        raise channel.ChannelError(f"FIRE is {fire_error * 1e9:.2f} ns from its designed time")
    for index, seen in enumerate(fires):
        level = columns["wide"][np.argmin(np.abs(columns["time"] - seen))]
        if (level > conditions.vdd / 2) != wide:
            raise channel.ChannelError(f"WIDE is {level:.3f} V at FIRE {index + 1}, expected "
                                       f"{'high' if wide else 'low'}")
    return fire_error


@dataclasses.dataclass
class TwoBandRun:
    """A narrow acquisition, the host's wide V0 from its records, and the wide acquisition at that V0.

    With opposed pulses each record is half the difference of the acquisition and a second one with the
    pulse inverted, which cancels the readout's even-order distortion.
    """

    antenna: measure.Antenna
    narrow: dict
    wide: dict
    wide_v0: float
    per_volt: dict
    narrow_record: tuple
    narrow_v0: float
    wide_record: tuple

    def records(self):
        narrow, wide = self.narrow_record, self.wide_record
        return [narrow, narrow, wide, wide], [*channel.fire_times(), *channel.fire_times()]


def two_band_acquisition(conditions, code, antenna, tag="acq", played_back=False, label="", opposed=False,
                         opposed_wide=None):
    """The two-band acquisition as a host runs it: a START for each pulse, the wide V0 set before the last.

    A narrow acquisition that would drive a node past 250 mV is repeated at the narrow V0 that its
    records give, at most twice, because the records of an overdriven channel understate its gain.
    The wide acquisition always plays the controller's sequence back, at the co-simulated run's step
    when the narrow one is co-simulated, because the clock's edges would set its time step.
    """
    opposed_wide = opposed if opposed_wide is None else opposed_wide
    wide_step = None if played_back else channel.ACQUISITION_MAX_STEP
    fires = channel.fire_times()
    v0 = channel.PULSE_V0
    narrow = channel.acquisition(conditions, code, antenna, tag=f"{tag}_narrow", played_back=played_back)
    for attempt in range(NARROW_REPEATS):
        out = (narrow["time"], narrow["out"])
        lower, _ = acquisition.narrow_v0_from_narrow(out, out, *fires, v0=v0)
        if lower >= NARROW_KEEP * v0:
            break
        say(f"narrow V0{label} lowered from {v0 * 1e3:.2f} to {lower * 1e3:.2f} mV")
        v0 = lower
        narrow = channel.acquisition(conditions, code, antenna, tag=f"{tag}_narrow_{attempt + 1}", v0=v0,
                                     played_back=played_back)
    out = (narrow["time"], narrow["out"])
    if opposed:
        inverted = channel.acquisition(conditions, code, antenna, tag=f"{tag}_narrow_inverted", v0=-v0,
                                       played_back=played_back)
        out = opposed_record(out, inverted, fires, f"narrow{label}")
    wide_v0, per_volt = acquisition.wide_v0_from_narrow(out, out, *fires, narrow_v0=v0)
    say(f"wide V0{label} {wide_v0 * 1e3:.2f} mV from the narrow records (predicted VOUT "
        f"{per_volt['vout'] * wide_v0 * 1e3:.0f} mV from bias)")
    wide = channel.acquisition(conditions, code, antenna, tag=f"{tag}_wide", v0=wide_v0, wide=True,
                               played_back=True, max_step=wide_step)
    wide_record = (wide["time"], wide["out"])
    if opposed_wide:
        inverted = channel.acquisition(conditions, code, antenna, tag=f"{tag}_wide_inverted", v0=-wide_v0, wide=True,
                                       played_back=True, max_step=wide_step)
        wide_record = opposed_record(wide_record, inverted, fires, f"wide{label}")
    return TwoBandRun(antenna, narrow, wide, wide_v0, per_volt, out, v0, wide_record)


def opposed_record(record, inverted, fires, what):
    try:
        return polarity.opposed(record, (inverted["time"], inverted["out"]), fires)
    except measure.RecordError as error:
        raise channel.ChannelError(f"opposed {what} records: {error}") from None


def excursion(columns, fires):
    """Largest excursion of any judged node from its level at FIRE, over the records of the given FIREs."""
    time = columns["time"]
    worst = 0.0
    for fire in fires:
        window = (time >= fire) & (time < fire + measure.RECORD_SECONDS)
        rest = np.argmin(np.abs(time - fire))
        for node in channel.SIGNAL_NODES:
            worst = max(worst, float(np.max(np.abs(columns[node][window] - columns[node][rest]))))
    return worst


def draws_mismatch(header):
    """Whether the corner's header draws a mismatch sample."""
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", header.read_text())
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise channel.ChannelError(f"{header}: cannot tell whether it draws mismatch (MC_MM_SWITCH {found})")
    return found[0] == "1"


def standard_rows(result, columns, conditions, antenna, played_back=False):
    """The rows of the standard two-pass acquisition, from the narrow passes A and B."""
    time = columns["time"]
    fire_a, fire_b = channel.fire_times()
    if not played_back:
        figure("fire_error_ns", check_fire(columns, conditions) * 1e9)

    # impedance at 1 MHz and 10 MHz from the two passes
    out = (time, columns["out"])
    freq, z = measure.divide(out, out, fire_a, fire_b)
    for target, name in ((1e6, "z_error_pct"), (10e6, "z_error_10mhz_pct")):
        z_ant = open_subtracted(result, target, measure.at_frequency(freq, z, target))
        mhz = int(round(target / 1e6))
        say(f"|Z| at {mhz} MHz {abs(z_ant) / 1e3:.4f} kOhm, model {abs(antenna.impedance(target)) / 1e3:.4f} kOhm")
        figure(f"z_{mhz}mhz_kohm", abs(z_ant) / 1e3)
        figure(name, measure.error_pct(z_ant, antenna.impedance(target)))

    # phase at 1 MHz
    z_1mhz = open_subtracted(result, 1e6, measure.at_frequency(freq, z, 1e6))
    model_1mhz = antenna.impedance(1e6)
    say(f"phase at 1 MHz {phase_deg(z_1mhz):.3f} deg, model {phase_deg(model_1mhz):.3f} deg")
    figure("phase_error_deg", phase_deg(z_1mhz / model_1mhz))

    # ADC window moved by its tolerance
    shifted = []
    for shift in (-channel.WINDOW_SHIFT, channel.WINDOW_SHIFT):
        f_shift, z_shift = measure.divide(out, out, fire_a + shift, fire_b + shift)
        z_ant = open_subtracted(result, 1e6, measure.at_frequency(f_shift, z_shift, 1e6))
        shifted.append(100.0 * (abs(z_ant) / abs(z_1mhz) - 1.0))
    say(f"ADC window 20 ns early and late moves |Z| at 1 MHz by {shifted[0]:+.4f}% and {shifted[1]:+.4f}%")
    figure("window_shift_pct", max(shifted, key=abs))

    # antenna voltage in the two passes
    ant = (time, columns["ant"])
    _, ant_a = measure.baseline_removed(*ant, fire_a)
    _, ant_b = measure.baseline_removed(*ant, fire_b)
    f, spec_a = measure.spectrum(ant_a)
    _, spec_b = measure.spectrum(ant_b)
    va, vb = measure.at_frequency(f, spec_a, 1e6), measure.at_frequency(f, spec_b, 1e6)
    figure("vant_pass_diff_pct", 100.0 * abs(va - vb) / abs(vb))

    # largest excursion from bias during each narrow record
    figure("excursion_mv", excursion(columns, (fire_a, fire_b)) * 1e3)


def band_errors(calibration, run, antenna, die_temp):
    """|Z| and phase errors over the band from the two-band divide, Zf taken at the die temperature."""
    two_band = measure.divide_two_band(*run.records())
    keep = (two_band.freq >= BAND_LOW - 1.0) & (two_band.freq <= BAND_HIGH + 1.0)
    freq = two_band.freq[keep]
    z_ant = band_impedance(calibration, freq, two_band.z[keep], die_temp)
    z_true = antenna.impedance(freq)
    errors = 100.0 * (np.abs(z_ant) / np.abs(z_true) - 1.0)
    phases = np.degrees(np.angle(z_ant / z_true))
    return freq, errors, phases, two_band


def band_rows(calibration, run, conditions, antenna, suffix=""):
    """The band rows of one antenna: spot errors, the worst over every bin, phase and the wide excursion."""
    freq, errors, phases, two_band = band_errors(calibration, run, antenna, conditions.temp)
    if two_band.clipped:
        say(f"wide records {', '.join(two_band.clipped_records)} left the subtractor's linear range; "
            "every bin comes from the narrow band")
    say("OUT from its baseline in the wide passes: " + ", ".join(
        f"{name} {low * 1e3:+.1f} to {high * 1e3:+.1f} mV" for name, (low, high) in two_band.excursions.items()))
    figure(f"wide_clipped{suffix}", float(two_band.clipped))
    if not suffix:
        for mhz in BAND_MHZ:
            index = int(np.argmin(np.abs(freq - mhz * 1e6)))
            figure(f"z_error_{str(mhz).replace('.', 'p')}mhz_pct", errors[index])
    worst = int(np.argmax(np.abs(errors)))
    worst_phase = int(np.argmax(np.abs(phases)))
    say(f"worst |Z| error over the band{plasma_label(antenna) if suffix else ''} {errors[worst]:+.3f}% at "
        f"{freq[worst] / 1e6:g} MHz, worst phase error {phases[worst_phase]:+.3f} deg at {freq[worst_phase] / 1e6:g} MHz")
    figure(f"z_error_band_worst{suffix}_pct", errors[worst])
    figure(f"phase_error_band_worst{suffix}_deg", phases[worst_phase])
    figure(f"wide_excursion{suffix}_mv", excursion(run.wide, channel.fire_times()) * 1e3)
    figure(f"wide_v0{suffix}_mv", run.wide_v0 * 1e3)

    # a die temperature given 5 C off
    if not suffix:
        for sign, name in ((-1, "m5"), (1, "p5")):
            _, off_errors, _, _ = band_errors(calibration, run, antenna, conditions.temp + sign * DIE_TEMPERATURE_ERROR)
            figure(f"z_error_band_worst_tdie_{name}_pct", off_errors[int(np.argmax(np.abs(off_errors)))])
    return two_band


def fit_antenna(calibration, run, conditions, two_band):
    """The plasma fitted to the two-band records as windowed."""
    records, fires = run.records()
    try:
        return plasma.fit(records, fires, calibration, conditions.temp, use_wide=not two_band.clipped)
    except (plasma.PlasmaFitError, measure.RecordError, zf.ZfError) as error:
        raise channel.ChannelError(f"plasma fit: {error}") from None


def fit_rows(calibration, run, conditions, antenna, two_band, suffix):
    """Plasma frequency and collision rate fitted to the records, against the antenna's."""
    fitted = fit_antenna(calibration, run, conditions, two_band)
    errors = fitted.percent_errors(antenna)
    say(f"fitted{plasma_label(antenna)}: C0 {fitted.c0 * 1e12:.4f} pF, plasma {fitted.plasma_hz / 1e6:.5f} MHz, "
        f"collision ratio {fitted.collision_ratio:.5f}, errors {100 * fitted.plasma_hz_error:.3f}% and "
        f"{100 * fitted.collision_ratio_error:.3f}% (one sigma)")
    figure(f"plasma_fit{suffix}_pct", errors["plasma"])
    figure(f"collision_fit{suffix}_pct", errors["collision"])
    figure(f"c0_fit{suffix}_pct", errors["c0"])
    return fitted


def plasma_label(antenna):
    return f" with a {antenna.plasma_hz / 1e6:g} MHz plasma" if not antenna.bare else f" with a bare {antenna.c0 * 1e12:g} pF"


def band_acquisitions(conditions, code, antenna):
    """The two-band acquisitions of the antenna, the dense plasmas and the family's sharp plasma, side by side.

    The controller's RTL acts in the antenna's narrow acquisition, and its designed sequence is played
    back in the rest. The plasmas also read the narrow pulse inverted, as a host does for the plasma fit.
    Their resonances lie in the narrow band, so CI's runs leave the wide pulse at one polarity, which
    moved the 3 MHz plasma's fitted collision rate by 0.14% at tt in the family's runs.
    """
    antennas = {"": antenna}
    for plasma_hz, suffix in DENSE_PLASMAS:
        antennas[suffix] = measure.Antenna(c0=antenna.c0, plasma_hz=plasma_hz, collision_ratio=DENSE_COLLISION)
    antennas["sharp"] = family.read(FAMILY_FILE)[SHARP_PLASMA]
    channel.controller(conditions.folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(antennas)) as pool:
        futures = {}
        for suffix, load in antennas.items():
            say(f"two-band acquisition{plasma_label(load) if suffix else ''} at code {code}")
            futures[suffix] = pool.submit(two_band_acquisition, conditions, code, load, tag=f"acq{suffix}",
                                          played_back=bool(suffix), label=plasma_label(load) if suffix else "",
                                          opposed=bool(suffix), opposed_wide=False)
        return {suffix: future.result() for suffix, future in futures.items()}


def family_entry(calibration, conditions, name, run):
    """One antenna of the family: its band, flagged bins, fit and wide excursion."""
    antenna = run.antenna
    freq, errors, phases, two_band = band_errors(calibration, run, antenna, conditions.temp)
    fitted = fit_antenna(calibration, run, conditions, two_band)
    records, fires = run.records()
    truncated = np.asarray(plasma.truncated_bins(fitted, records, fires, calibration, conditions.temp))
    if truncated.shape != two_band.freq.shape:
        raise channel.ChannelError(f"{name}: truncation flags cover {truncated.size} bins, the divide {two_band.freq.size}")
    truncated = truncated[(two_band.freq >= BAND_LOW - 1.0) & (two_band.freq <= BAND_HIGH + 1.0)]
    clear = ~truncated
    worst = int(np.argmax(np.abs(errors)))
    worst_phase = int(np.argmax(np.abs(phases)))
    entry = {
        "antenna": dataclasses.asdict(antenna),
        "q": family.quality(antenna) if np.isfinite(family.quality(antenna)) else None,
        "band_judged": family.band_judged(antenna),
        "fit_judged": family.fit_judged(antenna),
        "wide_v0_mv": run.wide_v0 * 1e3,
        "narrow_v0_mv": run.narrow_v0 * 1e3,
        "wide_excursion_mv": excursion(run.wide, channel.fire_times()) * 1e3,
        "narrow_excursion_mv": excursion(run.narrow, channel.fire_times()) * 1e3,
        "wide_clipped": bool(two_band.clipped),
        "z_error_worst_pct": float(errors[worst]),
        "z_error_worst_mhz": float(freq[worst] / 1e6),
        "phase_error_worst_deg": float(phases[worst_phase]),
        "phase_error_worst_mhz": float(freq[worst_phase] / 1e6),
        "z_error_1mhz_pct": float(errors[int(np.argmin(np.abs(freq - 1e6)))]),
        "truncated_bins": int(np.count_nonzero(truncated)),
        "truncated_mhz": [float(freq[truncated].min() / 1e6), float(freq[truncated].max() / 1e6)] if truncated.any() else [],
        "z_error_clear_worst_pct": float(errors[clear][np.argmax(np.abs(errors[clear]))]) if clear.any() else None,
        "phase_error_clear_worst_deg": float(phases[clear][np.argmax(np.abs(phases[clear]))]) if clear.any() else None,
        "fit": {"c0": fitted.c0, "plasma_hz": fitted.plasma_hz, "collision_ratio": fitted.collision_ratio,
                "c0_error": fitted.c0_error, "plasma_hz_error": fitted.plasma_hz_error,
                "collision_ratio_error": fitted.collision_ratio_error,
                "resonance_in_band": bool(fitted.resonance_in_band), "collision_resolved": bool(fitted.collision_resolved),
                "misfit": fitted.misfit},
    }
    entry["fit"] |= {f"{name}_pct": value for name, value in fitted.percent_errors(antenna).items()}
    return entry


def family_run(conditions, code, calibration, path):
    """Every antenna of the family from one trim and calibration, each two-band acquisition played back."""
    antennas = family.read(path)
    jobs = int(os.environ.get("SAIMP_JOBS", "4"))
    say(f"family of {len(antennas)} antennas from {path}, {jobs} at a time")
    entries, failures = {}, {}

    def one(name, load):
        run = two_band_acquisition(conditions, code, load, tag=f"family_{name}", played_back=True, label=f" ({name})",
                                   opposed=True)
        return family_entry(calibration, conditions, name, run)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name, load) for name, load in antennas.items()}
        for name, future in futures.items():
            try:
                entries[name] = future.result()
            except (channel.ChannelError, measure.RecordError) as error:
                failures[name] = str(error)
                say(f"{name}: FAILED: {error}")

    for name, entry in entries.items():
        fit = entry["fit"]
        say(f"{name}: band worst {entry['z_error_worst_pct']:+.2f}% at {entry['z_error_worst_mhz']:g} MHz, "
            f"{entry['phase_error_worst_deg']:+.2f} deg; {entry['truncated_bins']} bins flagged; fit plasma "
            f"{fit.get('plasma_pct', float('nan')):+.3f}%, collision {fit.get('collision_pct', float('nan')):+.2f}%; "
            f"wide V0 {entry['wide_v0_mv']:.2f} mV, excursion {entry['wide_excursion_mv']:.0f} mV")

    # worst of the judged antennas
    judged_band = [entry for entry in entries.values() if entry["band_judged"]]
    judged_fit = [entry for entry in entries.values() if entry["fit_judged"]]
    if judged_band:
        figure("family_z_error_band_worst_pct", max((e["z_error_worst_pct"] for e in judged_band), key=abs))
        figure("family_phase_error_band_worst_deg", max((e["phase_error_worst_deg"] for e in judged_band), key=abs))
    if judged_fit:
        figure("family_plasma_fit_worst_pct", max((e["fit"]["plasma_pct"] for e in judged_fit), key=abs))
        figure("family_collision_fit_worst_pct", max((e["fit"]["collision_pct"] for e in judged_fit), key=abs))
    if entries:
        figure("family_wide_excursion_worst_mv", max(e["wide_excursion_mv"] for e in entries.values()))
        figure("family_wide_clipped", sum(e["wide_clipped"] for e in entries.values()))
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": conditions.vdd, "temp": conditions.temp,
              "folder": str(conditions.folder), "family": str(path), "trim_code": code,
              "antennas": entries, "failed": failures}
    (conditions.folder / "family.json").write_text(json.dumps(record, indent=1) + "\n")
    if failures:
        raise channel.ChannelError(f"{len(failures)} antennas of the family failed: {', '.join(failures)}")


def write_record(conditions, antenna):
    """The run's figures beside its decks, for documents that quote this run."""
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": conditions.vdd, "temp": conditions.temp,
              "folder": str(conditions.folder), "antenna": dataclasses.asdict(antenna), "figures": FIGURES}
    (conditions.folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    antenna_options(parser)
    parser.add_argument("--trim-only", action="store_true", help="stop after the trim")
    parser.add_argument("--linearity", action="store_true",
                        help="compare the reading at 1 MHz with V0 of 50 mV and 10 mV, with no trim")
    args = parser.parse_args()
    try:
        antenna = antenna_from(args)
    except ValueError as error:
        raise channel.ChannelError(str(error)) from None

    conditions = channel.Conditions(
        header=pathlib.Path(environment("SIGNOFF_HEADER")),
        netlist=pathlib.Path(environment("SIGNOFF_NETLIST")),
        folder=pathlib.Path(environment("SIGNOFF_DIR")),
        vdd=float(environment("SIGNOFF_VDD")),
        temp=float(environment("SIGNOFF_TEMP")))
    if antenna.bare:
        say(f"antenna bare C0 {antenna.c0:.3e} F")
    else:
        say(f"antenna C0 {antenna.c0:.3e} F, L {antenna.inductance:.4e} H, R {antenna.resistance:.1f} Ohm")
    if args.linearity:
        linearity(conditions, antenna)
        return

    # The corner runs carry the band rows with the two-band acquisition, and the mismatch runs keep
    # the standard two passes, because a wide acquisition at every sample would not fit CI's time.
    band = not draws_mismatch(conditions.header)
    say(f"{'two-band acquisition' if band else 'mismatch sample: standard acquisition, two passes'}")

    # trim at 27 C and 1.8 V, with Zf's calibration at the kept code in the band runs
    if band:
        result, calibration = channel.trim_and_calibrate(conditions, antenna, report=say)
    else:
        result = channel.trim_channel(conditions, antenna, report=say)
    say(f"trim code {result.code}, reference residual {result.residual_pct:+.3f}%")
    figure("trim_code", result.code)
    figure("ref_residual_pct", result.residual_pct)
    if args.trim_only or os.environ.get("SAIMP_TRIM_ONLY"):
        write_record(conditions, antenna)
        return

    # a mismatch sample: the standard acquisition, its sequence played back
    if not band:
        say(f"acquisition at {conditions.vdd} V, {conditions.temp} C, code {result.code}, sequence played back")
        columns = channel.acquisition(conditions, result.code, antenna, played_back=True)
        standard_rows(result, columns, conditions, antenna, played_back=True)
        write_record(conditions, antenna)
        return

    # the family of antennas, from this trim and calibration
    family_path = os.environ.get("SAIMP_FAMILY")
    if family_path:
        family_run(conditions, result.code, calibration, pathlib.Path(family_path))
        write_record(conditions, antenna)
        return

    # untrimmed read at the corner, reset code, no open subtraction
    y_untrimmed = channel.sine_read(conditions, "antenna", 16, antenna, vdd=conditions.vdd,
                                    temp=conditions.temp, tag="untrimmed_", report=say)
    z_untrimmed = 1.0 / y_untrimmed - 1.0 / (2j * np.pi * 1e6 * channel.BOARD_CAP)
    figure("z_error_untrimmed_pct", measure.error_pct(z_untrimmed, antenna.impedance(1e6)))

    # two-band acquisition with the controller at the corner, the dense plasmas beside it
    say(f"acquisition at {conditions.vdd} V, {conditions.temp} C, code {result.code}")
    runs = band_acquisitions(conditions, result.code, antenna)
    standard_rows(result, runs[""].narrow, conditions, antenna)
    for suffix, run in runs.items():
        two_band = band_rows(calibration, run, conditions, run.antenna, suffix=f"_{suffix}" if suffix else "")
        if suffix in ("", "sharp") and not run.antenna.bare:
            fit_rows(calibration, run, conditions, run.antenna, two_band, f"_{suffix}" if suffix else "")
    write_record(conditions, antenna)


if __name__ == "__main__":
    channel.record_cpu_time()
    try:
        main()
    except (channel.ChannelError, measure.RecordError) as error:
        print(f"channel: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
