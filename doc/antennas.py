#!/usr/bin/env python3
"""Family of antennas table"""

import argparse
import json
import math
import pathlib
import sys

import sweep

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADERS = ["Antenna", "C0, plasma, collision", "Worst |Z|", "Worst phase", "Flagged bins", "Plasma fit",
           "Collision fit", "Wide V0", "Wide excursion"]


def say(text):
    print(f"antennas: {text}", flush=True)


def family_record(folder):
    """The family.json of one corner's run (build/antennas/CORNER), and the commit it ran on."""
    found = sorted(folder.glob("run/**/family.json"))
    if len(found) != 1:
        raise SystemExit(f"antennas: {folder} holds {len(found)} family records, expected 1")
    record = json.loads(found[0].read_text())
    state = (folder / "state.txt").read_text().strip() if (folder / "state.txt").exists() else "an unrecorded commit"
    return record, state


def limit_mark(value, limit, judged):
    if value is None or not judged:
        return ""
    return " (miss)" if abs(value) > limit else ""


def cell(value, digits, unit, limit=None, judged=False):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "n/a"
    return f"{value:+.{digits}f}{unit}" + (limit_mark(value, limit, judged) if limit else "")


def row(name, entry):
    antenna, fit = entry["antenna"], entry["fit"]
    if antenna["plasma_hz"] == 0:
        described = f"{antenna['c0'] * 1e12:g} pF bare"
    else:
        described = f"{antenna['c0'] * 1e12:g} pF, {antenna['plasma_hz'] / 1e6:g} MHz, {antenna['collision_ratio']:g}"
    band, fitted = entry["band_judged"], entry["fit_judged"]
    worst = f"{cell(entry['z_error_worst_pct'], 2, '%', 3, band)} at {entry['z_error_worst_mhz']:.2g} MHz"
    phase = f"{cell(entry['phase_error_worst_deg'], 2, ' deg', 3, band)}"
    flagged = (f"{entry['truncated_bins']} ({entry['truncated_mhz'][0]:.2g} to {entry['truncated_mhz'][1]:.2g} MHz)"
               if entry["truncated_bins"] else "0")
    flags = []
    if not fit["resonance_in_band"]:
        flags.append("no resonance in the band")
    if not fit["collision_resolved"]:
        flags.append("collision rate not resolved")
    plasma_fit = cell(fit.get("plasma_pct"), 3, "%", 0.5, fitted)
    collision_fit = cell(fit.get("collision_pct"), 2, "%", 5, fitted)
    if flags:
        collision_fit += f" ({', '.join(flags)})"
    excursion = f"{entry['wide_excursion_mv']:.0f} mV" + (" (clipped)" if entry["wide_clipped"] else "")
    return [name, described, worst, phase, flagged, plasma_fit, collision_fit, f"{entry['wide_v0_mv']:.2f} mV",
            excursion + limit_mark(entry["wide_excursion_mv"], 300, True)]


def corner_section(corner, record, state):
    lines = [corner, "-" * len(corner), ""]
    lines.append(f"``make antennas CORNER={corner}`` on {state}, at {record['vdd']:g} V and {record['temp']:g} C, "
                 f"trim code {record['trim_code']}. saimp_driver and saimp_bias are extracted (capacitance only) "
                 "and every other block is its schematic.")
    if record["failed"]:
        lines.append("")
        lines.append("These antennas failed to run: " + "; ".join(f"{name} ({text})" for name, text in record["failed"].items()) + ".")
    lines += ["", sweep.grid(HEADERS, [row(name, entry) for name, entry in record["antennas"].items()]), ""]
    return lines


def kept_sections(text):
    """The corner sections of the table as last written, by corner."""
    sections, corner = {}, None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line in CORNERS and index + 1 < len(lines) and set(lines[index + 1]) == {"-"}:
            corner = line
            sections[corner] = []
        if corner:
            sections[corner].append(line)
    return sections


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="build/antennas, one folder a corner")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    if not args.output.exists() or "\n.. table\n" not in args.output.read_text():
        raise SystemExit(f"antennas: {args.output} has no introduction and table marker to keep")
    introduction, table = args.output.read_text().split("\n.. table\n", 1)
    kept = kept_sections(table)
    failed = 0
    lines = [introduction.rstrip(), "", ".. table", ""]
    for corner in CORNERS:
        folder = args.runs / corner
        if folder.exists():
            record, state = family_record(folder)
            say(f"{corner}: {len(record['antennas'])} antennas, {len(record['failed'])} failed")
            failed += len(record["failed"])
            lines += corner_section(corner, record, state)
        elif corner in kept:
            say(f"{corner}: no run here, the table keeps its last section")
            lines += [*kept[corner], ""] if kept[corner][-1] else kept[corner]
        else:
            say(f"{corner}: not run")
            lines += [corner, "-" * len(corner), "", f"``make antennas CORNER={corner}`` has not been run.", ""]
    args.output.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {args.output}")
    if failed:
        raise SystemExit(f"antennas: FAILED: {failed} antenna runs failed")


if __name__ == "__main__":
    sys.exit(main())
