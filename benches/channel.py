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
from saimp import measure, zf  # noqa: E402

BAND_MHZ = [0.1, 0.2, 0.5, 0.6, 2, 5, 15, 20]
BAND_LOW = 0.1e6
BAND_HIGH = 20e6
SMALL_V0 = 10e-3
LINEARITY_CODE = 16

# denser plasmas read beside the antenna in the two-band acquisition
DENSE_PLASMAS = [(2e6, "2mhz"), (10e6, "10mhz")]
DENSE_COLLISION = 0.17
DIE_TEMPERATURE_ERROR = 5.0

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


def check_fire(columns, conditions, passes=2):
    """FIRE rose once a pass at the designed times, with WIDE low in the narrow passes and high in the wide ones.

    Returns the largest error of FIRE's edge.
    """
    fires = channel.crossings(columns["time"], columns["fire"], conditions.vdd / 2)
    designed = channel.fire_times(passes)
    if len(fires) != passes:
        raise channel.ChannelError(f"FIRE rose {len(fires)} times, expected {passes}")
    fire_error = max(abs(seen - want) for seen, want in zip(fires, designed))
    say("FIRE at " + ", ".join(f"{seen * 1e6:.4f}" for seen in fires) + " us, designed "
        + ", ".join(f"{want * 1e6:.4f}" for want in designed) + " us")
    if fire_error > channel.FIRE_TOLERANCE:
        raise channel.ChannelError(f"FIRE is {fire_error * 1e9:.2f} ns from its designed time")
    for index, seen in enumerate(fires):
        level = columns["wide"][np.argmin(np.abs(columns["time"] - seen))]
        want_wide = index >= 2
        if (level > conditions.vdd / 2) != want_wide:
            raise channel.ChannelError(f"WIDE is {level:.3f} V at FIRE {index + 1}, expected "
                                       f"{'high' if want_wide else 'low'}")
    return fire_error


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


def standard_rows(result, columns, conditions, antenna, passes, played_back=False):
    """The rows of the standard two-pass acquisition, from the narrow passes A and B."""
    time = columns["time"]
    designed = channel.fire_times(passes)
    fire_a, fire_b = designed[:2]
    if not played_back:
        figure("fire_error_ns", check_fire(columns, conditions, passes) * 1e9)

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


def band_errors(calibration, columns, antenna, die_temp):
    """|Z| and phase errors over the band from the two-band divide, Zf taken at the die temperature."""
    out = (columns["time"], columns["out"])
    two_band = measure.divide_two_band([out] * 4, channel.fire_times(4))
    keep = (two_band.freq >= BAND_LOW - 1.0) & (two_band.freq <= BAND_HIGH + 1.0)
    freq = two_band.freq[keep]
    z_ant = band_impedance(calibration, freq, two_band.z[keep], die_temp)
    z_true = antenna.impedance(freq)
    errors = 100.0 * (np.abs(z_ant) / np.abs(z_true) - 1.0)
    phases = np.degrees(np.angle(z_ant / z_true))
    return freq, errors, phases, two_band


def band_rows(calibration, columns, conditions, antenna, suffix=""):
    """The band rows of one antenna: spot errors, the worst over every bin, phase and the wide excursion."""
    freq, errors, phases, two_band = band_errors(calibration, columns, antenna, conditions.temp)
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
    figure(f"wide_excursion{suffix}_mv", excursion(columns, channel.fire_times(4)[2:]) * 1e3)

    # a die temperature given 5 C off
    if not suffix:
        for sign, name in ((-1, "m5"), (1, "p5")):
            _, off_errors, _, _ = band_errors(calibration, columns, antenna,
                                              conditions.temp + sign * DIE_TEMPERATURE_ERROR)
            figure(f"z_error_band_worst_tdie_{name}_pct", off_errors[int(np.argmax(np.abs(off_errors)))])


def plasma_label(antenna):
    return f" with a {antenna.plasma_hz / 1e6:g} MHz plasma"


def band_acquisitions(conditions, code, antenna):
    """The two-band acquisitions of the antenna and of the dense plasmas, side by side.

    The controller's RTL acts in the antenna's, and its designed sequence is played back in the others'.
    """
    antennas = {"": antenna}
    for plasma_hz, suffix in DENSE_PLASMAS:
        antennas[suffix] = measure.Antenna(c0=antenna.c0, plasma_hz=plasma_hz, collision_ratio=DENSE_COLLISION)
    channel.controller(conditions.folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(antennas)) as pool:
        futures = {}
        for suffix, load in antennas.items():
            v0_wide = channel.wide_v0(load.plasma_hz)
            say(f"two-band acquisition{plasma_label(load) if suffix else ''} at code {code}, wide V0 {v0_wide * 1e3:.2f} mV")
            futures[suffix] = pool.submit(channel.acquisition, conditions, code, load, tag=f"acq{suffix}",
                                          passes=4, wide_v0=v0_wide, played_back=bool(suffix))
        return {suffix: (antennas[suffix], future.result()) for suffix, future in futures.items()}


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
    # the standard two passes, because four passes at every sample would not fit CI's time.
    band = not draws_mismatch(conditions.header)
    passes = 4 if band else 2
    say(f"{'two-band acquisition, four passes' if band else 'mismatch sample: standard acquisition, two passes'}")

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
        standard_rows(result, columns, conditions, antenna, passes, played_back=True)
        write_record(conditions, antenna)
        return

    # untrimmed read at the corner, reset code, no open subtraction
    y_untrimmed = channel.sine_read(conditions, "antenna", 16, antenna, vdd=conditions.vdd,
                                    temp=conditions.temp, tag="untrimmed_", report=say)
    z_untrimmed = 1.0 / y_untrimmed - 1.0 / (2j * np.pi * 1e6 * channel.BOARD_CAP)
    figure("z_error_untrimmed_pct", measure.error_pct(z_untrimmed, antenna.impedance(1e6)))

    # two-band acquisition with the controller at the corner, the dense plasmas beside it
    say(f"acquisition at {conditions.vdd} V, {conditions.temp} C, code {result.code}")
    reads = band_acquisitions(conditions, result.code, antenna)
    standard_rows(result, reads[""][1], conditions, antenna, passes)
    for suffix, (load, columns) in reads.items():
        band_rows(calibration, columns, conditions, load, suffix=f"_{suffix}" if suffix else "")
    write_record(conditions, antenna)


if __name__ == "__main__":
    channel.record_cpu_time()
    try:
        main()
    except (channel.ChannelError, measure.RecordError) as error:
        print(f"channel: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
