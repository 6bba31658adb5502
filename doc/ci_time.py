#!/usr/bin/env python3
"""Core-minutes of each bench in a signoff run"""

# A command bench of the channel or the model writes its own CPU time, with its simulators', into
# cpu_seconds.txt. Every other run is one thread, and its wall time stands in for its CPU time,
# which overstates it when the machine ran more threads than cores. The rest of make test's
# measured CPU time goes in the last row.

import argparse
import collections
import pathlib
import sys


def run_minutes(folder):
    recorded = folder / "cpu_seconds.txt"
    if recorded.exists():
        return float(recorded.read_text()) / 60
    commands = list(folder.glob("*.cmd"))
    files = [path for path in folder.iterdir() if path.is_file()]
    wall = max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in commands)
    return wall / 60


def bench_of(folder, top):
    parts = folder.relative_to(top).parts
    config = parts[0]
    if "spec" in parts:
        index = parts.index("spec")
        name = parts[index + 1]
        return f"{config}: {name}" if "faults" not in parts else f"{config}: fault {parts[parts.index('faults') + 1]}"
    return f"{config}: {'/'.join(parts[1:-1]) or parts[-1]}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="build/signoff of the run")
    parser.add_argument("--total", type=float, required=True, help="make test's measured core-minutes")
    args = parser.parse_args()
    runs = sorted({path.parent for path in args.folder.rglob("*.cmd")})
    if not runs:
        sys.exit(f"ci_time: no run folders under {args.folder}")
    minutes = collections.Counter()
    counts = collections.Counter()
    for folder in runs:
        key = bench_of(folder, args.folder)
        minutes[key] += run_minutes(folder)
        counts[key] += 1
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for key, value in sorted(minutes.items(), key=lambda item: -item[1]):
        print(f"| {key} | {counts[key]} | {value:.1f} |")
    rest = args.total - sum(minutes.values())
    print(f"| the rest: flow, layout, unit tests, DRC, LVS and extraction, signoff itself | | {rest:.1f} |")
    print(f"| make test | | {args.total:.1f} |")


if __name__ == "__main__":
    main()
