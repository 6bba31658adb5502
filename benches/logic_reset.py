#!/usr/bin/env python3
"""saimp controller: outputs after reset from unknown inputs, in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
ROUTED = ROOT / "build/flow/results/sky130hd/saimp_ctrl/base/6_final.v"
BENCH = ROOT / "tb/saimp_ctrl_reset_tb.sv"
RTL = ROOT / "rtl/saimp_ctrl.sv"
MIN_CHECKS = 200


class ResetError(RuntimeError):
    """A simulation that could not run or be read."""


def say(text):
    print(f"logic_reset: {text}", flush=True)


def needed(path, hint):
    if not path.is_file():
        raise ResetError(f"{path} is missing; {hint}")
    return path


def simulate(name, sources, defines, folder):
    vvp = folder / f"reset_{name}.vvp"
    command = ["iverilog", "-g2012", *defines, "-s", "saimp_ctrl_reset_tb", "-o", str(vvp), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise ResetError(f"iverilog failed on the {name} reset test:\n{done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / f"reset_{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetError(f"vvp failed on the {name} reset test (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    for line in done.stdout.splitlines():
        if line.startswith(("tb:", "UNKNOWN")):
            say(f"{name}: {line}")
    unknown = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    checks = re.findall(r"(?m)^checks = (\d+)$", done.stdout)
    if len(unknown) != 1 or len(checks) != 1 or int(checks[0]) < MIN_CHECKS:
        raise ResetError(f"the {name} reset test did not finish its {MIN_CHECKS} checks")
    say(f"{name}: {checks[0]} checks, {unknown[0]} output bits unknown")
    return int(unknown[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = [needed(KIT_VERILOG / "primitives.v", "the kit's cell models are missing"),
             needed(KIT_VERILOG / "sky130_fd_sc_hd.v", "the kit's cell models are missing")]
    netlist = needed(ROUTED, "run make flow")

    say("RTL in Icarus")
    rtl = simulate("rtl", [RTL, BENCH], [], folder)
    say(f"routed netlist in Icarus ({netlist.relative_to(ROOT)})")
    gate = simulate("gate", [*cells, netlist, BENCH], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], folder)
    print(f"rtl_unknown_outputs = {rtl}", flush=True)
    print(f"gate_unknown_outputs = {gate}", flush=True)
    print(f"unknown_outputs = {rtl + gate}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        print(f"logic_reset: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
