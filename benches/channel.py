#!/usr/bin/env python3
"""saimp channel bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import channel_decks as channel  # noqa: E402
from saimp import measure  # noqa: E402

BAND_MHZ = [0.1, 0.2, 0.5, 2, 5, 15, 20]
SMALL_V0 = 10e-3
LINEARITY_CODE = 16

# antenna options that make passes to the bench through signoff
ANTENNA_ENVIRONMENT = {"c0": "SAIMP_C0", "plasma_hz": "SAIMP_PLASMA_HZ", "collision_ratio": "SAIMP_COLLISION"}


def say(text):
    print(f"channel: {text}", flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise channel.ChannelError(f"{name} is not finite")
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
    y_open = complex(result.y_open.real, result.y_open.imag * freq / 1e6)
    return measure.subtract_open(z_read, y_open) - z_board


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


def check_fire(columns, conditions):
    """FIRE rose twice, at the designed times; returns the larger error."""
    fires = channel.crossings(columns["time"], columns["fire"], conditions.vdd / 2)
    designed = channel.fire_times()
    if len(fires) != 2:
        raise channel.ChannelError(f"FIRE rose {len(fires)} times, expected 2")
    fire_error = max(abs(seen - want) for seen, want in zip(fires, designed))
    say(f"FIRE at {fires[0] * 1e6:.4f} and {fires[1] * 1e6:.4f} us, designed "
        f"{designed[0] * 1e6:.4f} and {designed[1] * 1e6:.4f} us")
    if fire_error > channel.FIRE_TOLERANCE:
        raise channel.ChannelError(f"FIRE is {fire_error * 1e9:.2f} ns from its designed time")
    return fire_error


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

    # trim at 27 C and 1.8 V
    result = channel.trim_channel(conditions, antenna, report=say)
    say(f"trim code {result.code}, reference residual {result.residual_pct:+.3f}%")
    figure("trim_code", result.code)
    figure("ref_residual_pct", result.residual_pct)
    if args.trim_only or os.environ.get("SAIMP_TRIM_ONLY"):
        return

    # untrimmed read at the corner, reset code, no open subtraction
    y_untrimmed = channel.sine_read(conditions, "antenna", 16, antenna, vdd=conditions.vdd,
                                    temp=conditions.temp, tag="untrimmed_", report=say)
    z_untrimmed = 1.0 / y_untrimmed - 1.0 / (2j * np.pi * 1e6 * channel.BOARD_CAP)
    figure("z_error_untrimmed_pct", measure.error_pct(z_untrimmed, antenna.impedance(1e6)))

    # acquisition with the controller at the corner
    say(f"acquisition at {conditions.vdd} V, {conditions.temp} C, code {result.code}")
    columns = channel.acquisition(conditions, result.code, antenna)
    time = columns["time"]
    designed = channel.fire_times()
    figure("fire_error_ns", check_fire(columns, conditions) * 1e9)

    # impedance at 1 MHz and 10 MHz from the two passes
    out = (time, columns["out"])
    freq, z = measure.divide(out, out, designed[0], designed[1])
    band_worst = 0.0
    for target, name in ((1e6, "z_error_pct"), (10e6, "z_error_10mhz_pct")):
        z_ant = open_subtracted(result, target, measure.at_frequency(freq, z, target))
        mhz = int(round(target / 1e6))
        say(f"|Z| at {mhz} MHz {abs(z_ant) / 1e3:.4f} kOhm, model {abs(antenna.impedance(target)) / 1e3:.4f} kOhm")
        figure(f"z_{mhz}mhz_kohm", abs(z_ant) / 1e3)
        error = measure.error_pct(z_ant, antenna.impedance(target))
        figure(name, error)
        band_worst = max(band_worst, error, key=abs)

    # phase at 1 MHz
    z_1mhz = open_subtracted(result, 1e6, measure.at_frequency(freq, z, 1e6))
    model_1mhz = antenna.impedance(1e6)
    say(f"phase at 1 MHz {phase_deg(z_1mhz):.3f} deg, model {phase_deg(model_1mhz):.3f} deg")
    figure("phase_error_deg", phase_deg(z_1mhz / model_1mhz))

    # error over the band
    for mhz in BAND_MHZ:
        target = mhz * 1e6
        z_ant = open_subtracted(result, target, measure.at_frequency(freq, z, target))
        error = measure.error_pct(z_ant, antenna.impedance(target))
        figure(f"z_error_{str(mhz).replace('.', 'p')}mhz_pct", error)
        band_worst = max(band_worst, error, key=abs)
    figure("z_error_band_worst_pct", band_worst)

    # ADC window moved by its tolerance
    shifted = []
    for shift in (-channel.WINDOW_SHIFT, channel.WINDOW_SHIFT):
        f_shift, z_shift = measure.divide(out, out, designed[0] + shift, designed[1] + shift)
        z_ant = open_subtracted(result, 1e6, measure.at_frequency(f_shift, z_shift, 1e6))
        shifted.append(100.0 * (abs(z_ant) / abs(z_1mhz) - 1.0))
    say(f"ADC window 20 ns early and late moves |Z| at 1 MHz by {shifted[0]:+.4f}% and {shifted[1]:+.4f}%")
    figure("window_shift_pct", max(shifted, key=abs))

    # antenna voltage in the two passes
    ant = (time, columns["ant"])
    _, ant_a = measure.baseline_removed(*ant, designed[0])
    _, ant_b = measure.baseline_removed(*ant, designed[1])
    f, spec_a = measure.spectrum(ant_a)
    _, spec_b = measure.spectrum(ant_b)
    va, vb = measure.at_frequency(f, spec_a, 1e6), measure.at_frequency(f, spec_b, 1e6)
    figure("vant_pass_diff_pct", 100.0 * abs(va - vb) / abs(vb))

    # largest excursion from bias during each record
    worst = 0.0
    for fire in designed:
        window = (time >= fire) & (time < fire + measure.RECORD_SECONDS)
        rest = np.argmin(np.abs(time - fire))
        for node in channel.SIGNAL_NODES:
            swing = np.max(np.abs(columns[node][window] - columns[node][rest]))
            worst = max(worst, swing)
    figure("excursion_mv", worst * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (channel.ChannelError, measure.RecordError) as error:
        print(f"channel: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
