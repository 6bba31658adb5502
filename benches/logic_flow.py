#!/usr/bin/env python3
"""saimp controller: routed result of the flow"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/sky130hd/saimp_ctrl/base"
REPORTS = ROOT / "build/flow/reports/sky130hd/saimp_ctrl/base"
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SDC = ROOT / "flow/saimp_ctrl.sdc"

# Liberty at both ends of the temperature range, the first of each as in flow/config.mk
CORNERS = {"slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
           "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"]}


class FlowError(RuntimeError):
    """A result of the flow that is missing or can't be read."""


def say(text):
    print(f"logic_flow: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def needed(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow")
    return path


def openroad(script, folder, name):
    """Run one openroad session and return its log."""
    tcl = folder / f"{name}.tcl"
    log = folder / f"{name}.log"
    tcl.write_text(script)
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR|^Error", text):
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"openroad {name} failed (exit {done.returncode}):\n{tail}")
    return text


def count_drc(report):
    """Each violation in a detailed router's report starts with its type."""
    return sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type"))


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one {what} in the log, found {len(found)}")
    return found[0]


def checks(odb, folder):
    """Routing DRC and antenna check on the final database."""
    drc_report = folder / "final_drc.rpt"
    antenna_report = folder / "final_antennas.rpt"
    drc_report.unlink(missing_ok=True)
    log = openroad(f"read_db {odb}\n"
                   f"drt::check_drc -output_file {drc_report}\n"
                   f"check_antennas -report_file {antenna_report}\n"
                   'puts "checks done"\n', folder, "checks")
    if "checks done" not in log:
        raise FlowError("the DRC and antenna session did not finish")
    if not drc_report.is_file():
        raise FlowError(f"check_drc wrote no {drc_report.name}")
    nets = int(one(r"Found (\d+) net violations", log, "antenna net count"))
    pins = int(one(r"Found (\d+) pin violations", log, "antenna pin count"))
    return count_drc(drc_report), nets, pins


def timing(name, odb, spef, folder):
    """Worst setup and hold slack with one Liberty file loaded and the SDC's derate."""
    lib = needed(KIT_LIB / name)
    script = [f"read_liberty {lib}",
              f"read_db {odb}",
              f"read_sdc {SDC}",
              "set_propagated_clock [all_clocks]"]
    if spef:
        script.append(f"read_spef {spef}")
    else:
        script.append("estimate_parasitics -global_routing")
    script += ["report_checks -path_delay max -format full_clock_expanded -digits 4",
               "report_checks -path_delay min -format full_clock_expanded -digits 4",
               "report_worst_slack -max -digits 4",
               "report_worst_slack -min -digits 4"]
    log = openroad("\n".join(script) + "\n", folder, f"sta_{name.removesuffix('.lib')}")
    setup = float(one(r"^worst slack max (\S+)$", log, "setup slack"))
    hold = float(one(r"^worst slack min (\S+)$", log, "hold slack"))
    if abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError(f"{name}: no constrained path (setup {setup}, hold {hold})")
    return setup, hold


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/flow")
    folder.mkdir(parents=True, exist_ok=True)
    odb = needed(RESULTS / "6_final.odb")
    spef = RESULTS / "6_final.spef"
    spef = spef if spef.is_file() else None
    say(f"routed database {odb}")
    say(f"parasitics from {spef}" if spef else "no SPEF written, global-route estimates")

    # flow's own router report
    flow_drc = count_drc(needed(REPORTS / "5_route_drc.rpt"))
    say(f"detailed router left {flow_drc} DRC violations")

    # DRC and antennas on the final database
    drc, nets, pins = checks(odb, folder)
    say(f"check_drc {drc} violations, antennas {nets} nets and {pins} pins")
    figure("drc_violations", max(drc, flow_drc))
    figure("antenna_violations", nets)
    figure("violations", max(drc, flow_drc) + nets)

    # slack at each Liberty corner
    for corner, names in CORNERS.items():
        slacks = []
        for name in names:
            setup, hold = timing(name, odb, spef, folder)
            say(f"{corner} ({name}): setup {setup:.4f} ns, hold {hold:.4f} ns")
            slacks.append((setup, hold))
        figure(f"setup_slack_{corner}_ns", min(setup for setup, _ in slacks))
        figure(f"hold_slack_{corner}_ns", min(hold for _, hold in slacks))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
