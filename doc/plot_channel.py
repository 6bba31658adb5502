#!/usr/bin/env python3
"""Plot a channel acquisition"""

# Writes doc/channel_<corner>.png from the acquisition that `make sim CORNER=<corner>` left behind.

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel_decks as channel  # noqa: E402
from saimp import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = ROOT / f"build/sim/{args.corner}/spec/channel/{args.corner}"
    record = folder / "acq_narrow.txt"
    if not record.exists():
        sys.exit(f"plot: {record} is missing; run make sim CORNER={args.corner} first")

    # read the acquisition
    print(f"plot: reading {record.relative_to(ROOT)}")
    columns = channel.read_columns(record, channel.ACQUISITION_COLUMNS)
    time = columns["time"]
    fire_a, fire_b = channel.fire_times()
    out = (time, columns["out"])
    _, rec_a = measure.baseline_removed(*out, fire_a)
    _, rec_b = measure.baseline_removed(*out, fire_b)
    freq, z = measure.divide(out, out, fire_a, fire_b)
    z_ant = z - 1.0 / (2j * np.pi * np.maximum(freq, 1.0) * channel.BOARD_CAP)
    model = measure.Antenna().impedance(np.maximum(freq, 1.0))

    # records after FIRE and |Z| against the model
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    t_us = np.arange(rec_a.size) / measure.SAMPLE_RATE * 1e6
    top.plot(t_us, rec_a * 1e3, label="pass A (Vout - Vant)")
    top.plot(t_us, rec_b * 1e3, label="pass B (Vant - VCM)")
    top.set_xlim(0, 2)
    top.set_xlabel("time after FIRE (us)")
    top.set_ylabel("OUT less baseline (mV)")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)
    band = (freq >= 100e3) & (freq <= 20e6)
    bottom.loglog(freq[band], np.abs(z_ant[band]), label="channel, no open subtraction")
    bottom.loglog(freq[band], np.abs(model[band]), "--", label="antenna model")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("|Z| (Ohm)")
    bottom.legend(loc="lower left")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"saimp channel at {args.corner}, driver and bias extracted, rest schematic")
    figure.tight_layout()
    target = ROOT / f"doc/channel_{args.corner}.png"
    figure.savefig(target, dpi=80)
    print(f"plot: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
