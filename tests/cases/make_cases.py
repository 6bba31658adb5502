#!/usr/bin/env python3
"""Write the measurement test cases"""

# Generated files: every pass_*.txt here is written by this script. Run it from the project root.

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


def pulse_spectrum(freq):
    """Fourier transform of -V0 (t/tau) exp(-(t^2/tau^2 - 1)/2), centred at FIRE + PULSE_DELAY."""
    w = 2 * np.pi * freq
    shape = -V0 * np.exp(0.5) * TAU**2 * np.sqrt(2 * np.pi) * (-1j * w) * np.exp(-0.5 * (w * TAU) ** 2)
    return shape * np.exp(-1j * w * (FIRE + PULSE_DELAY))


def record(transfer):
    """Time record of the pulse through transfer(f), on a long grid so that nothing wraps."""
    count = 1 << 16
    grid = 1e-9
    freq = np.fft.rfftfreq(count, grid)
    volts = np.fft.irfft(pulse_spectrum(freq) * transfer(freq), count) / grid
    time = np.arange(count) * grid
    keep = np.arange(SPAN[0], SPAN[1], STEP)
    return keep, np.interp(keep, time, volts)


def passes(z_load):
    """Ideal channel records: pass A sees Vout - Vant, pass B Vant - VCM."""
    zf = measure.zf_nominal
    pass_a = record(lambda f: zf(f) / z_load(f))
    pass_b = record(lambda f: np.ones_like(f))
    return pass_a, pass_b


def write(name, time, volts):
    path = HERE / name
    with open(path, "w") as handle:
        for t, v in zip(time, volts):
            handle.write(f"{t:.9e} {v:.9e}\n")
    print(f"wrote {path.relative_to(HERE.parents[1])}")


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


if __name__ == "__main__":
    main()
