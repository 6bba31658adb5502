#!/usr/bin/env python3
"""Write the measurement test cases"""

# Generated files: every pass_*.txt and wide_*.txt here is written by this script. Run it from the
# project root.

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from saimp import measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
FIRE = 30e-6
PULSE_DELAY = 300e-9
TAU = 20e-9
V0 = 50e-3
STEP = 10e-9
SPAN = (FIRE - 12e-6, FIRE + 21e-6)
SEL_EDGE_TAIL = 0.5e-3
RF_CF = 1e-6

# wide passes of a two-band acquisition, 41 us apart from pass to pass
WIDE_TAU = 200e-9
WIDE_DELAY = 1e-6
WIDE_V0 = 50e-3
WIDE_STEP = 20e-9
WIDE_FIRES = (FIRE + 82e-6, FIRE + 123e-6)
WIDE_HIGH_V0 = 400e-3
OUT_RANGE = (-0.083, 0.413)


def pulse_spectrum(freq, tau=TAU, v0=V0, delay=PULSE_DELAY):
    """Fourier transform of -V0 (t/tau) exp(-(t^2/tau^2 - 1)/2), centred at FIRE + delay."""
    w = 2 * np.pi * freq
    shape = -v0 * np.exp(0.5) * tau**2 * np.sqrt(2 * np.pi) * (-1j * w) * np.exp(-0.5 * (w * tau) ** 2)
    return shape * np.exp(-1j * w * (FIRE + delay))


def record(transfer, tau=TAU, v0=V0, step=STEP, delay=PULSE_DELAY):
    """Time record of the pulse through transfer(f), on a long grid so that nothing wraps."""
    count = 1 << 16
    grid = 1e-9
    freq = np.fft.rfftfreq(count, grid)
    volts = np.fft.irfft(pulse_spectrum(freq, tau, v0, delay) * transfer(freq), count) / grid
    time = np.arange(count) * grid
    keep = np.arange(SPAN[0], SPAN[1], step)
    return keep, np.interp(keep, time, volts)


def passes(z_load, **pulse):
    """Ideal channel records: pass A sees Vout - Vant, pass B Vant - VCM."""
    zf = measure.zf_nominal
    pass_a = record(lambda f: zf(f) / z_load(f), **pulse)
    pass_b = record(lambda f: np.ones_like(f), **pulse)
    return pass_a, pass_b


def write(name, time, volts, digits=9):
    path = HERE / name
    with open(path, "w") as handle:
        for t, v in zip(time, volts):
            handle.write(f"{t:.{digits}e} {v:.{digits}e}\n")
    print(f"wrote {path.relative_to(HERE.parents[1])}")


def wide_passes(z_load, v0):
    """Wide pass records on the time base of the third and fourth passes."""
    pulse = {"tau": WIDE_TAU, "v0": v0, "step": WIDE_STEP, "delay": WIDE_DELAY}
    return [(t - FIRE + fire, v) for (t, v), fire in zip(passes(z_load, **pulse), WIDE_FIRES)]


def main():
    # capacitor and resistor loads
    cap = lambda f: 1.0 / (2j * np.pi * np.maximum(f, 1.0) * 10e-12)
    res = lambda f: 20e3 * np.ones_like(f)
    (a, b) = passes(cap)
    write("pass_a_capacitor.txt", *a)
    write("pass_b_capacitor.txt", *b)
    (a, b) = passes(res)
    write("pass_a_resistor.txt", *a)
    write("pass_b_resistor.txt", *b)

    # resistor with a ramp of 5 uV/us on pass A
    t, v = a
    write("pass_a_resistor_ramp.txt", t, v + 5.0 * (t - SPAN[0]))

    # SEL-edge tail from a 10 mV driver offset, for 10 us and 20 us waits
    for wait_us in (10, 20):
        edge = FIRE - wait_us * 1e-6
        tail = np.where(t >= edge, SEL_EDGE_TAIL * np.exp(-(t - edge) / RF_CF), 0.0)
        write(f"pass_a_resistor_wait{wait_us}.txt", t, v + tail)

    # the antenna of the specification
    antenna = measure.Antenna()
    (a, b) = passes(antenna.impedance)
    write("pass_a_antenna.txt", *a)
    write("pass_b_antenna.txt", *b)

    # wide passes of the same antenna, which pair with the two above as a two-band acquisition
    (a, b) = wide_passes(antenna.impedance, WIDE_V0)
    write("wide_a_antenna.txt", *a, digits=6)
    write("wide_b_antenna.txt", *b, digits=6)

    # wide pass A with V0 set too high, OUT held at the ends of the subtractor's range
    (high_a, _) = wide_passes(antenna.impedance, WIDE_HIGH_V0)
    write("wide_a_antenna_clipped.txt", high_a[0], np.clip(high_a[1], *OUT_RANGE), digits=6)

    # a record cut 12 us after FIRE, and one with a letter in a number
    t, v = b
    short = t < WIDE_FIRES[1] + 12e-6
    write("wide_b_antenna_truncated.txt", t[short], v[short], digits=6)
    garbled = HERE / "wide_a_antenna_garbled.txt"
    lines = (HERE / "wide_a_antenna.txt").read_text().splitlines()
    time_text, volts_text = lines[700].split()
    lines[700] = f"{time_text} {volts_text.replace('e', 'E', 1)[:3]}O{volts_text[4:]}"
    garbled.write_text("\n".join(lines) + "\n")
    print(f"wrote {garbled.relative_to(HERE.parents[1])}")


if __name__ == "__main__":
    main()
