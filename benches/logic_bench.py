#!/usr/bin/env python3
"""saimp controller: self-checking bench on the RTL and on the routed netlist"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from saimp import measure  # noqa: E402

KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
ROUTED = ROOT / "build/flow/results/sky130hd/saimp_ctrl/base/6_final.v"
BENCH = ROOT / "tb/saimp_ctrl_tb.sv"
RTL = ROOT / "rtl/saimp_ctrl.sv"
MODEL = ROOT / "model/saimp_afe_model.sv"
PARAMETERS = ROOT / "model/params_tt.txt"
BOARD_CAP = 100e-9
Z_LIMIT_PCT = 3.0
SEED = 1

# fewest checks that a whole run makes, so a bench cut short can't pass
MIN_CHECKS = 600000


class BenchError(RuntimeError):
    """A simulation that could not run or be read."""


def say(text):
    print(f"logic_bench: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        done = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} failed (exit {done.returncode}), {log}:\n{tail}")
    return text


def needed(path, hint):
    if not path.is_file():
        raise BenchError(f"{path} is missing; {hint}")
    return path


def tally(text, where):
    """Failures and checks that the testbench printed, after its progress and FAIL lines."""
    for line in text.splitlines():
        if line.startswith(("FAIL", "tb:")):
            say(f"{where}: {line}")
    failures = re.findall(r"(?m)^failures = (\d+)$", text)
    checks = re.findall(r"(?m)^checks = (\d+)$", text)
    if len(failures) != 1 or len(checks) != 1:
        raise BenchError(f"{where}: the testbench did not finish (no single failures and checks line)")
    if int(checks[0]) < MIN_CHECKS:
        raise BenchError(f"{where}: {checks[0]} checks, at least {MIN_CHECKS} expected")
    say(f"{where}: {checks[0]} checks, {failures[0]} failed")
    return int(failures[0])


def read_record(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected 2")
    return measure.check_record(data[:, 0], data[:, 1], str(path))


def read_fires(path):
    fires = {}
    for line in path.read_text().splitlines():
        name, time = line.split()
        fires.setdefault(name, []).append(float(time))
    for name in ("open", "antenna"):
        if len(fires.get(name, [])) != 2:
            raise BenchError(f"{path}: {len(fires.get(name, []))} FIRE edges of the {name} run, expected 2")
    return fires


def impedance(folder, name, fires):
    """Divided reading at 1 MHz, as the channel bench makes it."""
    record = read_record(folder / f"{name}.txt")
    freq, z = measure.divide(record, record, *fires[name])
    return measure.at_frequency(freq, z, 1e6)


def rtl_run(folder, model, parameters, code, antenna):
    say(f"building the RTL bench with Verilator and {model}")
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--x-initial", "unique", "-Wno-fatal", "-Wno-ZERODLY",
         "--top-module", "saimp_ctrl_tb",
         "-Mdir", build, "-o", "saimp_ctrl_tb", "-j", "2", BENCH, model, RTL], folder, "verilator_build.log")
    say(f"running the RTL bench, model parameters {parameters}, code {code}")
    text = run([build / "saimp_ctrl_tb", f"+out={folder}", f"+params={parameters}", f"+code={code}",
                f"+c0={antenna.c0:.9e}", f"+inductance={antenna.inductance:.9e}",
                f"+resistance={antenna.resistance:.9e}", f"+verilator+seed+{SEED}",
                # every flop powers up at 1, so the reset must clear each of them
                "+verilator+rand+reset+1"], folder, "rtl.log")
    failures = tally(text, "RTL")

    # |Z| at 1 MHz from the two acquisitions through the model
    fires = read_fires(folder / "fires.txt")
    z_open = impedance(folder, "open", fires)
    z_read = impedance(folder, "antenna", fires)
    z_board = 1.0 / (2j * np.pi * 1e6 * BOARD_CAP)
    z_antenna = measure.subtract_open(z_read, 1.0 / z_open) - z_board
    target = antenna.impedance(1e6)
    error = measure.error_pct(z_antenna, target)
    say(f"model |Z| at 1 MHz {abs(z_antenna) / 1e3:.4f} kOhm against {abs(target) / 1e3:.4f} kOhm, {error:+.3f}%")
    figure("z_model_kohm", abs(z_antenna) / 1e3)
    figure("z_model_error_pct", error)
    if not abs(error) <= Z_LIMIT_PCT:
        say(f"RTL: FAIL |Z| through the model is {error:+.3f}% off, limit {Z_LIMIT_PCT}%")
        failures += 1
    return failures


def gate_run(folder):
    netlist = needed(ROUTED, "run make flow")
    say(f"building the gate-level bench with Icarus ({netlist.relative_to(ROOT)})")
    vvp = folder / "saimp_ctrl_gate.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DGATE_LEVEL", "-DNO_MODEL",
         "-s", "saimp_ctrl_tb", "-o", vvp,
         needed(KIT_VERILOG / "primitives.v", "the kit's cell models are missing"),
         needed(KIT_VERILOG / "sky130_fd_sc_hd.v", "the kit's cell models are missing"),
         netlist, BENCH], folder, "iverilog_build.log")
    say("running the gate-level bench (three start-up waits of 15 ms)")
    text = run(["vvp", "-n", vvp], folder, "gate.log")
    return tally(text, "gate level")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="AFE model source")
    parser.add_argument("--parameters", type=pathlib.Path, default=PARAMETERS, help="fitted model parameters")
    parser.add_argument("--code", type=int, default=15,
                        help="trim code of the measurement (the code that trim stores at tt)")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = needed(args.model.resolve(), "the AFE model is not written yet")
    parameters = needed(args.parameters.resolve(), "the model's tt parameters are not committed yet")
    antenna = measure.Antenna()

    rtl_failures = rtl_run(folder, model, parameters, args.code, antenna)
    gate_failures = gate_run(folder)
    figure("rtl_failures", rtl_failures)
    figure("gate_failures", gate_failures)
    figure("failures", rtl_failures + gate_failures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.RecordError, OSError, ValueError) as error:
        print(f"logic_bench: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
