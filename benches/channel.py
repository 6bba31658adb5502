#!/usr/bin/env python3
"""saimp channel bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from saimp import channel, measure  # noqa: E402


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--c0", type=float, default=measure.Antenna.c0, help="antenna C0 in farads")
    parser.add_argument("--plasma-hz", type=float, default=measure.Antenna.plasma_hz, help="plasma frequency in Hz")
    parser.add_argument("--collision-ratio", type=float, default=measure.Antenna.collision_ratio,
                        help="collision rate as a fraction of the plasma angular frequency")
    parser.add_argument("--trim-only", action="store_true", help="stop after the trim")
    args = parser.parse_args()
    antenna = measure.Antenna(args.c0, args.plasma_hz, args.collision_ratio)

    conditions = channel.Conditions(
        header=pathlib.Path(environment("SIGNOFF_HEADER")),
        netlist=pathlib.Path(environment("SIGNOFF_NETLIST")),
        folder=pathlib.Path(environment("SIGNOFF_DIR")),
        vdd=float(environment("SIGNOFF_VDD")),
        temp=float(environment("SIGNOFF_TEMP")))
    say(f"antenna C0 {antenna.c0:.3e} F, L {antenna.inductance:.4e} H, R {antenna.resistance:.1f} Ohm")

    # trim at 27 C and 1.8 V
    result = channel.trim_channel(conditions, antenna, report=say)
    say(f"trim code {result.code}, reference residual {result.residual_pct:+.3f}%")
    figure("trim_code", result.code)
    figure("ref_residual_pct", result.residual_pct)
    if args.trim_only or os.environ.get("SAIMP_TRIM_ONLY"):
        return

    # untrimmed read at the corner, reset code, no open subtraction
    y_untrimmed = channel.sine_read(conditions, "antenna", 16, antenna, vdd=conditions.vdd,
                                    temp=conditions.temp, tag="untrimmed_")
    z_untrimmed = 1.0 / y_untrimmed - 1.0 / (2j * np.pi * 1e6 * channel.BOARD_CAP)
    figure("z_error_untrimmed_pct", measure.error_pct(z_untrimmed, antenna.impedance(1e6)))

    # acquisition with the controller at the corner
    say(f"acquisition at {conditions.vdd} V, {conditions.temp} C, code {result.code}")
    columns = channel.acquisition(conditions, result.code, antenna)
    time = columns["time"]
    fires = channel.crossings(time, columns["fire"], conditions.vdd / 2)
    designed = channel.fire_times()
    if len(fires) != 2:
        raise channel.ChannelError(f"FIRE rose {len(fires)} times, expected 2")
    fire_error = max(abs(seen - want) for seen, want in zip(fires, designed))
    say(f"FIRE at {fires[0] * 1e6:.4f} and {fires[1] * 1e6:.4f} us, designed "
        f"{designed[0] * 1e6:.4f} and {designed[1] * 1e6:.4f} us")
    figure("fire_error_ns", fire_error * 1e9)

    # trim pins as the controller drives them
    at_fire = np.argmin(np.abs(time - fires[0]))
    applied = sum(int(columns[f"trim{bit}"][at_fire] > conditions.vdd / 2) << bit for bit in range(5))
    if applied != result.code:
        raise channel.ChannelError(f"trim pins read code {applied} at FIRE, stored code is {result.code}")
    if fire_error > channel.FIRE_TOLERANCE:
        raise channel.ChannelError(f"FIRE is {fire_error * 1e9:.2f} ns from its designed time")

    # impedance from the two passes
    out = (time, columns["out"])
    freq, z = measure.divide(out, out, designed[0], designed[1])
    for target, name in ((1e6, "z_error_pct"), (10e6, "z_error_10mhz_pct")):
        z_board = 1.0 / (2j * np.pi * target * channel.BOARD_CAP)
        z_read = measure.at_frequency(freq, z, target)
        # the open read is capacitive, so its susceptance scales with frequency
        y_open = complex(result.y_open.real, result.y_open.imag * target / 1e6)
        z_ant = measure.subtract_open(z_read, y_open) - z_board
        mhz = int(round(target / 1e6))
        say(f"|Z| at {mhz} MHz {abs(z_ant) / 1e3:.4f} kOhm, model {abs(antenna.impedance(target)) / 1e3:.4f} kOhm")
        figure(f"z_{mhz}mhz_kohm", abs(z_ant) / 1e3)
        figure(name, measure.error_pct(z_ant, antenna.impedance(target)))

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
