#!/usr/bin/env python3
"""saimp macro top: reset then idle at tt in ngspice"""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
LEAVES = ["saimp_bias", "saimp_driver", "saimp_feedback", "saimp_select", "saimp_fcota", "saimp_diffnet",
          "saimp_buffer"]
PARENTS = ["cells/saimp_subtractor.spice", "cells/saimp_afe.spice"]
CONTROLLER = [ROOT / "build/flow/saimp_ctrl_cells.spice", ROOT / "build/flow/saimp_ctrl.spice"]
VDD = 1.8
RESET_RELEASE = 1e-6
STOP = 4e-6
OUT_LEVEL = (0.6, 1.1)
OUT_DRIFT = 5e-3
NODES = ["pass", "busy", "fire", "wide", "out", "xtop.zero", *(f"xtop.trim{bit}" for bit in range(5))]


class TopError(RuntimeError):
    """A check of the top that could not run or did not hold."""


def say(text):
    print(f"check_top: {text}", flush=True)


def deck(folder):
    includes = [ROOT / f"cells/{leaf}.spice" for leaf in LEAVES] + [ROOT / parent for parent in PARENTS]
    includes += CONTROLLER + [ROOT / "top/saimp.spice"]
    for path in includes:
        if not path.is_file():
            raise TopError(f"{path} is missing; run make flow and python3 top/ctrl_spice.py")
    lines = ["saimp macro top, reset then idle at tt",
             f".lib {MODELS} tt",
             ".temp 27",
             f".param vdd={VDD}",
             *(f".include {path}" for path in includes),
             "",
             "* supply and bench levels",
             "VDD vdd 0 {vdd}",
             "VCMS vcm_src 0 {vdd/2}",
             "RCM vcm_src vcm 50",
             "VREFS vref_src 0 0.5",
             "RREF vref_src vref 50",
             "VINS vin_src 0 {vdd/2}",
             "RIN vin_src vin 50",
             "",
             "* pad, board reference and ADC",
             "CPAD ant 0 2p",
             "CBOARD ant antx 100n",
             "CREF antx 0 10p",
             "RLEAK antx 0 1e12",
             "CADC out 0 5p",
             "",
             "* clock, reset and strobes",
             "VCLK clk 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)",
             f"VRST rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.5e-9} {{vdd}})",
             "VSTART start 0 0",
             "VLOAD trim_load 0 0",
             "VMODE mode 0 0",
             *(f"VTI{bit} trim_in{bit} 0 0" for bit in range(5)),
             "",
             "XTOP vdd 0 vin vcm vref ant out clk rst_n start trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 "
             "trim_load mode fire pass busy wide saimp",
             "",
             ".control",
             "save " + " ".join(f"v({name})" for name in NODES),
             f"tran 1n {STOP:.3e} 0 2n",
             "wrdata top.txt " + " ".join(f"v({name})" for name in NODES),
             ".endc",
             ".end"]
    path = folder / "top.sp"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    return path


def main():
    folder = ROOT / "build/top"
    folder.mkdir(parents=True, exist_ok=True)
    path = deck(folder)
    say(f"ngspice -b {path.relative_to(ROOT)} (reset until {RESET_RELEASE * 1e6:g} us, idle to {STOP * 1e6:g} us)")
    log = folder / "top.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text()
    if done.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise TopError(f"ngspice failed (exit {done.returncode}), see {log}")

    data = np.loadtxt(folder / "top.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES):
        raise TopError(f"top.txt has shape {data.shape}")
    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(NODES)}

    # levels in reset and after it
    failures = 0
    for label, start, stop in (("in reset", 0.5e-6, RESET_RELEASE), ("idle", STOP - 1.5e-6, STOP)):
        window = (time >= start) & (time <= stop)
        levels = {name: (columns[name][window].min(), columns[name][window].max()) for name in NODES}
        code = sum(int(levels[f"xtop.trim{bit}"][0] > VDD / 2) << bit for bit in range(5))
        out_low, out_high = levels["out"]
        say(f"{label}: PASS {levels['pass'][0]:.3f} V, BUSY {levels['busy'][0]:.3f} V, "
            f"FIRE at most {levels['fire'][1]:.3f} V, WIDE at most {levels['wide'][1]:.3f} V, "
            f"ZERO {levels['xtop.zero'][0]:.3f} V, trim code {code}, OUT {out_low:.4f} to {out_high:.4f} V")
        held = [levels["pass"][0] > 0.9 * VDD, levels["busy"][0] > 0.9 * VDD, levels["fire"][1] < 0.1 * VDD,
                levels["wide"][1] < 0.1 * VDD, levels["xtop.zero"][0] > 0.9 * VDD, code == 16]
        held += [all(levels[f"xtop.trim{bit}"][0] > 0.9 * VDD or levels[f"xtop.trim{bit}"][1] < 0.1 * VDD
                     for bit in range(5))]
        if label == "idle":
            held += [OUT_LEVEL[0] <= out_low and out_high <= OUT_LEVEL[1], out_high - out_low < OUT_DRIFT]
        if not all(held):
            say(f"FAIL {label}: a level is off")
            failures += 1
    print(f"top_failures = {failures}", flush=True)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except TopError as error:
        print(f"check_top: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
