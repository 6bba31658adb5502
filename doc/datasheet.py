#!/usr/bin/env python3
"""saimp datasheet"""

import argparse
import collections
import csv
import datetime
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import channel_decks as channel  # noqa: E402
import antennas  # noqa: E402
import sweep  # noqa: E402
from saimp import measure, trim  # noqa: E402

CONFIG = "signoff/saimp.toml"
RUN = ROOT / "build/signoff/saimp"
HAND = ROOT / "build/datasheet"
OUTPUT = ROOT / "doc/datasheet.rst"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = sweep.COLOURS
LOOP_CASE = 161
LAYOUT_PICTURES = ["saimp_driver_layout.png", "saimp_bias_layout.png"]

# lines the waveform plots need in the benches, and the line each one follows
WAVEFORM_LINES = {
    "driver_loop": (r"let t_ph = 180/pi*cph(t)", "wrdata loop_{$case}.txt t_db t_ph"),
    "startup": ("run", "wrdata startup.txt v(vdd) i(vsense)"),
}


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def relative(path):
    return str(pathlib.Path(path).relative_to(ROOT))


def git(*args, binary=False):
    done = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=not binary)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} failed")
    return done.stdout


def utc(timestamp):
    return datetime.datetime.fromtimestamp(timestamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# Last whole run

class LastRun:
    def __init__(self, folder=RUN):
        self.folder = folder
        self.values_path = folder / "spec/values.csv"
        if not self.values_path.exists():
            raise DatasheetError(f"{relative(self.values_path)} is missing; run `signoff run {CONFIG}` "
                                 "first, because the datasheet is written from its figures")
        report = folder / "report.json"
        if not report.exists():
            raise DatasheetError(f"{relative(report)} is missing, so the run did not finish")
        self.report = json.loads(report.read_text())
        self.finished = utc(report.stat().st_mtime)
        with self.values_path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{relative(self.values_path)} has columns {reader.fieldnames}")
            self.values = list(reader)
        for number, entry in enumerate(self.values, start=2):
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{relative(self.values_path)} line {number}: {entry['value']!r} is not a number")
        say(f"read {len(self.values)} values from {relative(self.values_path)}, run finished {self.finished}")
        self.commits, self.changed = self.sources()

    def sources(self):
        """Commits whose tracked inputs match the run's, newest first, and inputs changed since."""
        inputs = self.report.get("inputs", {})
        tracked = set(git("ls-files", "--", *inputs).split())
        if not tracked:
            raise DatasheetError("none of the run's inputs is tracked by git")
        changed = [path for path in sorted(inputs) if (ROOT / path).exists() and path in tracked
                   and hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != inputs[path]]
        matching = []
        blobs = {}
        for commit in git("rev-list", "--max-count=80", "HEAD").split():
            listing = git("ls-tree", "-r", commit, "--", *sorted(tracked)).splitlines()
            found = {line.split("\t")[1]: line.split()[2] for line in listing}
            same = len(found) == len(tracked)
            for path, blob in found.items():
                if blob not in blobs:
                    blobs[blob] = hashlib.sha256(git("cat-file", "blob", blob, binary=True)).hexdigest()
                same = same and blobs[blob] == inputs[path]
            if same:
                matching.append(commit)
            elif matching:
                break
        return matching, changed

    def source_sentence(self):
        if not self.commits:
            text = "Its inputs match no recent commit, so it ran on uncommitted sources."
        else:
            newest = git("log", "-1", "--format=%h (%s)", self.commits[0]).strip()
            oldest = git("log", "-1", "--format=%h (%s)", self.commits[-1]).strip()
            text = (f"Its cells and benches are those of commit {oldest}"
                    + (f", unchanged up to {newest}." if newest != oldest else "."))
        if self.changed:
            text += (f" Since the run, {', '.join(self.changed)} changed, so a new run may differ.")
        return text

    def entries(self, row):
        return [entry for entry in self.values if entry["row"] == row]

    def value(self, row, where):
        found = [entry["value"] for entry in self.values if entry["row"] == row and entry["where"] == where]
        return found[0] if len(found) == 1 else None

    def bench_folder(self, bench, where):
        """The run folder of one value, or None."""
        corner, _, rest = where.split(",")[0].partition(" ")
        rest = rest.strip()
        name = corner
        if rest.startswith("sample "):
            name = f"{corner}_sample_{rest.split()[1]}"
        elif "=" in rest:
            name = f"{corner}_{rest.replace('=', '_')}"
        for candidate in (name, f"{name}_sample_1"):
            path = self.folder / "spec" / bench / candidate
            if path.is_dir():
                return path
        return None


def rows_of(config):
    data = tomllib.loads((ROOT / config).read_text())
    rows = rows_of(data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        rows[row["name"]] = row | {"own": config == CONFIG}
    return rows


def pending_reasons():
    reasons = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


# Source of a figure

def cells_of(folder):
    """Cells of a run folder's netlist, split into extracted and schematic."""
    path = folder / "cells.spice"
    if not path.exists():
        return None
    extracted, schematic = [], []
    for name, how in re.findall(r"(?m)^\* (saimp_\w+)(, extracted by Magic)?\s*$", path.read_text()):
        (extracted if how else schematic).append(name)
    return sorted(extracted), sorted(schematic)


def source_of(run, row, bench, where):
    if bench == "model":
        return "model against extracted and schematic"
    if bench.startswith("logic"):
        return "RTL and flow"
    if row["figure"].endswith("area_um2"):
        return "layout"
    folder = run.bench_folder(bench, where)
    if folder is None:
        raise DatasheetError(f"no run folder for {row['name']} at {where!r} under {relative(run.folder)}/spec/{bench}")
    cells = cells_of(folder)
    if cells is None:
        raise DatasheetError(f"{relative(folder)} holds no cells.spice, so its netlist is unknown")
    extracted, schematic = cells
    if extracted and schematic:
        return "extracted and schematic"
    return "extracted" if extracted else "schematic"


# Rows table

def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit == "%" else f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        text = (f"within {row['max']:g}{unit}" if row["min"] == -row["max"]
                else f"{row['min']:g} to {row['max']:g}{unit}")
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        return "reported"
    if row.get("statistic") == "3sigma":
        text = f"mean +- 3 sigma {text}"
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch"):
        text += " (project)" if row.get("own") else " (stretch)"
    return text


def missed(row, value, corner):
    if row.get("corners") and corner not in row["corners"]:
        return False
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def number(value, unit):
    """Three significant digits, never in exponent form."""
    if value == 0 or not math.isfinite(value):
        text = format(value, "g")
    else:
        digits = max(0, 2 - math.floor(math.log10(abs(value))))
        text = format(round(value, digits), f".{digits}f")
    return text + (f" {unit}" if unit and unit != "%" else unit)


class Performance:
    """Lines of the rows tables, the rows left unmeasured and the misses."""

    def __init__(self, run, rows):
        self.lines = {False: [], True: []}
        self.unmeasured, self.misses = [], []
        reasons = pending_reasons()
        for name, row in rows.items():
            entries = run.entries(name)
            label = row.get("about", name)
            if not entries:
                self.unmeasured.append(f"{label}: {reasons.get(f'saimp:spec:{name}', 'the row is newer than the run')}")
                continue
            groups = collections.OrderedDict()
            for entry in entries:
                corner, _, rest = entry["where"].split(",")[0].partition(" ")
                if corner not in CORNERS:
                    corner, rest = "", entry["where"]
                qualifier = rest.strip()
                if qualifier.startswith("sample "):
                    qualifier = ""
                groups.setdefault(qualifier, collections.defaultdict(list))[corner].append(entry)
            for qualifier, by_corner in groups.items():
                self.add(run, row, label, qualifier, by_corner)

    def add(self, run, row, label, qualifier, by_corner):
        bench = row["figure"].split(".")[0]
        cells, kinds = [], set()
        for corner in CORNERS + [""]:
            found = by_corner.get(corner, [])
            if not found:
                if corner:
                    cells.append("")
                continue
            values = [entry["value"] for entry in found]
            unit = found[0]["unit"]
            if "3sigma" in found[0]["where"]:
                text = f"{number(min(values), unit)} to {number(max(values), unit)}"
            elif len(values) > 1:
                text = f"{number(max(values, key=abs), unit)}, worst of {len(values)}"
            else:
                text = number(values[0], unit)
            if corner and any(missed(row, value, corner) for value in values):
                where = f"{corner} {qualifier}" if qualifier and "bounding box" not in qualifier else corner
                self.misses.append(f"{label} is {text} at {where}, outside its limit, {limit_text(row)}")
                text += " (missed)"
            if corner:
                cells.append(text)
            else:
                cells[0] = text
            kinds |= {source_of(run, row, bench, entry["where"]) for entry in found}
        if qualifier and "bounding box" not in qualifier:
            label += f" ({qualifier})"
        self.lines[bool(row.get("own"))].append([label, *cells, limit_text(row), ", ".join(sorted(kinds)), "R1"])


def escape(text):
    return str(text).replace("|", "\\|")


def list_table(headers, lines, widths):
    """A reStructuredText list-table."""
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [headers] + lines:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {escape(cell) or ' '}")
    return "\n".join(text)


def grid(headers, rows):
    return sweep.grid(headers, rows)


def paragraph(text):
    return textwrap.fill(escape(text), width=100, break_long_words=False, break_on_hyphens=False)


def bullets(items):
    return "\n".join(textwrap.fill(escape(item), width=100, initial_indent="- ", subsequent_indent="  ",
                                   break_long_words=False, break_on_hyphens=False) for item in items)


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Pins, from the README

def pin_table():
    text = (ROOT / "README.md").read_text()
    section = re.search(r"(?ms)^## Pins\n(.*?)(?=^## )", text)
    if not section:
        raise DatasheetError("README.md has no Pins section")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise DatasheetError("README.md's Pins section has no table")
    cells = [[cell.strip().replace("`", "") for cell in line.strip("|").split("|")] for line in rows]
    return cells[0], cells[2:]


# Acquisition timing, from the run's record

def acquisition_record(run):
    record = run.folder / "spec/channel/tt/acq_narrow.txt"
    if not record.exists():
        raise DatasheetError(f"{relative(record)} is missing")
    return channel.read_columns(record, channel.ACQUISITION_COLUMNS)


def start_time(run):
    """START's rising edge as the run's acquisition deck drives it."""
    deck = run.folder / "spec/channel/tt/acq_narrow.sp"
    found = re.search(r"(?m)^VSTART start 0 pwl\(0 0 (\S+) 0 ", deck.read_text()) if deck.exists() else None
    if not found:
        raise DatasheetError(f"{relative(deck)} drives no START pulse that can be read")
    return float(found.group(1))


def timing_table(columns, start):
    """Edges of the controller's pins in the tt acquisition, after START's rising edge and after SEL falls."""
    time = columns["time"]
    level = np.max(columns["sel"]) / 2
    edges = []
    for name in ("sel", "zero", "fire", "busy"):
        for rising in (True, False):
            for moment in channel.crossings(time, columns[name], level, rising=rising):
                edges.append((moment, f"{name.upper()} {'rises' if rising else 'falls'}"))
    edges = sorted(edge for edge in edges if edge[0] > start)
    sel_falls = next((moment for moment, event in edges if event == "SEL falls"), None)
    if sel_falls is None:
        raise DatasheetError("SEL never falls in the tt acquisition")
    period = channel.CLOCK_PERIOD
    return [[event, f"{(moment - start) * 1e6:.2f}", f"{abs(moment - sel_falls) * 1e6:.2f}",
             f"{round((moment - sel_falls) / period)}"] for moment, event in edges]


# Curves

def mismatch_samples(run):
    """Per-sample figures, read from each sample's log, because report.json keeps only the worst."""
    spread = {}
    places = [("|Z| error at 1 MHz, read at -40 C", "channel", "tt_temp_-40", "z_error_pct", "%"),
              ("|Z| error at 1 MHz, read at 125 C", "channel", "tt_temp_125", "z_error_pct", "%"),
              ("Driver output offset", "offset", "tt", "vout_offset_mv", "mV")]
    for label, bench, prefix, figure, unit in places:
        values = []
        for folder in sorted((run.folder / "spec" / bench).glob(f"{prefix}_sample_*")):
            log = folder / ("command.log" if (folder / "command.log").exists() else "run.log")
            found = re.findall(rf"(?m)^{figure} = (\S+)\s*$", log.read_text(errors="replace")) if log.exists() else []
            if len(found) != 1:
                raise DatasheetError(f"{relative(folder)} prints {figure} {len(found)} times")
            values.append(float(found[0]))
        if len(values) < 2:
            raise DatasheetError(f"fewer than two samples of {figure} under {relative(run.folder)}/spec/{bench}")
        spread[label] = (values, unit)
    return spread


def check_spread(run, spread):
    """Mean +- 3 sigma of the samples against signoff's values of the same rows."""
    pairs = [("|Z| error at 1 MHz, read at -40 C", "z_error_temperature", "tt temp=-40"),
             ("|Z| error at 1 MHz, read at 125 C", "z_error_temperature", "tt temp=125"),
             ("Driver output offset", "driver_offset", "tt")]
    for label, row, where in pairs:
        values, _ = spread[label]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        signoff = sorted(entry["value"] for entry in run.entries(row) if entry["where"].split(",")[0] == where)
        ours = sorted([mean - 3 * sigma, mean + 3 * sigma])
        if len(signoff) != 2 or any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(signoff, ours)):
            raise DatasheetError(f"{label}: the samples give {ours}, signoff's {row} reads {signoff}")


def plot_mismatch(spread, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for label, colour in (("|Z| error at 1 MHz, read at -40 C", "tab:blue"),
                          ("|Z| error at 1 MHz, read at 125 C", "tab:red")):
        values, _ = spread[label]
        left.hist(values, bins=8, alpha=0.6, color=colour, label=label.split(", ")[-1])
    left.set_xlabel("|Z| error at 1 MHz (%)")
    left.set_ylabel("samples")
    left.legend(fontsize=8)
    values, _ = spread["Driver output offset"]
    right.hist(values, bins=8, color="tab:gray")
    right.set_xlabel("driver output offset (mV)")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"tt, {len(values)} mismatch samples, trimmed at 27 C and 1.8 V", fontsize=10)
    sweep.save(figure, path, say)


def waveform(run, bench, folder_name, file_name):
    """A waveform file from the run's folder, else from a hand run of its deck; with its origin."""
    for base, origin in ((run.folder / "spec" / bench / folder_name, "run"),
                         (HAND / f"{bench}_{folder_name}", "hand")):
        path = base / file_name
        if path.exists():
            data = np.loadtxt(path)
            if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
                raise DatasheetError(f"{relative(path)} holds no usable columns")
            if origin == "hand":
                same_figures(run.folder / "spec" / bench / folder_name / "run.log", base / "run.log")
            return data, origin, path
    raise DatasheetError(f"no {file_name} in {relative(run.folder)}/spec/{bench}/{folder_name} or "
                         f"{relative(HAND)}/{bench}_{folder_name}; run `python3 doc/datasheet.py --hand-runs` "
                         f"or add `{WAVEFORM_LINES[bench][1]}` to benches/{bench}.sp")


def printed_figures(log):
    if not log.exists():
        raise DatasheetError(f"{relative(log)} is missing")
    return dict(re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$", log.read_text(errors="replace")))


def same_figures(run_log, hand_log):
    """A hand run prints exactly the figures of the run it copies."""
    ours, theirs = printed_figures(hand_log), printed_figures(run_log)
    if not theirs or ours != theirs:
        raise DatasheetError(f"{relative(hand_log)} prints {ours}, the run's {relative(run_log)} prints {theirs}")


def plot_loop(run, path):
    origins = {}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    margins = {}
    for corner in CORNERS:
        data, origins[corner], _ = waveform(run, "driver_loop", corner, f"loop_{LOOP_CASE}.txt")
        freq, gain_db, phase = data[:, 0], data[:, 1], data[:, 3]
        top.semilogx(freq, gain_db, color=COLOURS[corner], label=corner)
        bottom.semilogx(freq, phase, color=COLOURS[corner])
        below = np.nonzero(gain_db < 0)[0]
        if below.size:
            index = below[0]
            fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            crossing = freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction
            margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            margins[corner] = (crossing, margin)
            bottom.plot([crossing], [margin - 180], "o", color=COLOURS[corner], markerfacecolor="none")
    top.axhline(0, color="black", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-40, 80)
    top.legend(fontsize=8)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e3, 2e9)
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Driver loop gain, code 16, antenna connected (Tian probe at INN)", fontsize=10)
    sweep.save(figure, path, say)
    return origins, margins


def plot_startup(run, path):
    origins = {}
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True)
    for axis, ramp in zip(axes, (1, 100)):
        for corner in CORNERS:
            data, origins[corner, ramp], _ = waveform(run, "startup", f"{corner}_ramp_us_{ramp}", "startup.txt")
            time_us, current = data[:, 0] * 1e6, data[:, 3] * 1e6
            axis.plot(time_us, current, color=COLOURS[corner], label=corner)
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, 5 * ramp if ramp < 10 else 1.2 * ramp)
        axis.set_title(f"{ramp} us supply ramp", fontsize=9)
        axis.grid(True, alpha=0.3)
        twin = axis.twinx()
        data, _, _ = waveform(run, "startup", f"tt_ramp_us_{ramp}", "startup.txt")
        twin.plot(data[:, 0] * 1e6, data[:, 1], color="0.6", linestyle="--", linewidth=0.8)
        twin.set_ylim(0, 2.2)
        if ramp == 100:
            twin.set_ylabel("VDD at tt (V), dashed")
        else:
            twin.set_yticklabels([])
    axes[0].set_ylabel("driver reference (uA)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Bias start-up from a supply ramp", fontsize=10)
    sweep.save(figure, path, say)
    return origins


def plot_acquisition(run, path):
    """Controller pins and OUT over one acquisition of the tt channel run."""
    columns = acquisition_record(run)
    time_us = columns["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [1.3, 1]})
    vdd = max(np.max(columns["sel"]), 1e-3)
    for offset, name in enumerate(["busy", "sel", "zero", "fire"]):
        top.plot(time_us, columns[name] / vdd * 0.8 + 1.2 * (3 - offset), linewidth=0.9)
        top.text(-1.0, 1.2 * (3 - offset) + 0.3, name.upper(), ha="right", fontsize=8)
    top.set_yticks([])
    fires = channel.crossings(columns["time"], columns["fire"], vdd / 2)
    for fire in fires:
        bottom.axvspan(fire * 1e6, (fire + measure.RECORD_SECONDS) * 1e6, color="0.9", zorder=0)
    bottom.plot(time_us, columns["out"], linewidth=0.8, label="OUT, ADC windows shaded")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(-8, time_us[-1])
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle("One acquisition at tt (START at 1.2 us)", fontsize=10)
    sweep.save(figure, path, say)


# Hand runs of the waveform decks

def hand_runs(run):
    """Copies of the run's driver_loop and startup decks with the wrdata lines added, 2 at a time."""
    folders = [("driver_loop", corner) for corner in CORNERS]
    folders += [("startup", f"{corner}_ramp_us_{ramp}") for corner in CORNERS for ramp in (1, 100)]
    init = run.folder.parent / "saimp.sim.channel/spice"
    if not (init / ".spiceinit").exists():
        raise DatasheetError(f"{relative(init)}/.spiceinit is missing; run `make sim` once first")
    jobs = []
    for bench, name in folders:
        source = run.folder / "spec" / bench / name
        target = HAND / f"{bench}_{name}"
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for file_name in ("run.sp", "cells.spice"):
            shutil.copy(source / file_name, target / file_name)
        after, line = WAVEFORM_LINES[bench]
        deck = (target / "run.sp").read_text()
        deck, count = re.subn(rf"(?m)^\s*{re.escape(after)}\s*$", lambda match: f"{match.group(0)}\n{line}", deck)
        if count != 1:
            raise DatasheetError(f"{relative(source)}/run.sp holds {count} lines `{after}`, expected one")
        (target / "run.sp").write_text(deck)
        jobs.append(target)
    environment = {"SPICE_USERINIT_DIR": str(init)}
    running = []
    for target in jobs + [None, None]:
        while len(running) >= 2 or (target is None and running):
            folder, process, log = running.pop(0)
            process.wait()
            log.close()
            if process.returncode != 0:
                raise DatasheetError(f"ngspice failed in {relative(folder)} (exit {process.returncode})")
            say(f"ran {relative(folder)}")
        if target is not None:
            log = (target / "run.log").open("w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                                       env=os.environ | environment)
            running.append((target, process, log))


# Document

def band_misses(run, rows):
    """Band rows of the channel that the run misses, as 'frequency (corners)'."""
    found = []
    for freq, name in sweep.BAND_ROWS:
        corners = [corner for corner in CORNERS if run.value(name, corner) is not None
                   and name in rows and missed(rows[name], run.value(name, corner), corner)]
        if corners:
            found.append(f"{freq / 1e6:g} MHz ({joined(corners)})")
    return found


def family_summary():
    """The family of antennas at each corner, from the records that make antennas leaves."""
    rows, runs = [], []
    for corner in CORNERS:
        folder = ROOT / "build/antennas" / corner
        if not folder.exists():
            rows.append([corner, "not run", "", "", "", "", ""])
            continue
        record, state = antennas.family_record(folder)
        runs.append(f"make antennas CORNER={corner} on {state}")
        entries = record["antennas"].values()
        band = [entry for entry in entries if entry["band_judged"]]
        fitted = [entry for entry in entries if entry["fit_judged"]]

        def worst(values):
            return max(values, key=abs) if values else float("nan")

        rows.append([corner, f"{worst([e['z_error_worst_pct'] for e in band]):+.2f}%",
                     f"{worst([e['phase_error_worst_deg'] for e in band]):+.2f} deg",
                     f"{worst([e['fit']['plasma_pct'] for e in fitted]):+.3f}%",
                     f"{worst([e['fit']['collision_pct'] for e in fitted]):+.2f}%",
                     f"{max(e['wide_excursion_mv'] for e in entries):.0f} mV",
                     str(len(record["failed"]) + sum(e["wide_clipped"] for e in entries))])
    table = grid(["Corner", "Worst |Z| (3%)", "Worst phase (3 deg)", "Plasma frequency (0.5%)",
                  "Collision rate (5%)", "Wide excursion (300 mV)", "Failed or clipped"], rows)
    return table, runs


def write(run, sweep_records, figures, origins, notes):
    rows = rows_of(CONFIG)
    table = Performance(run, rows)
    pin_headers, pins = pin_table()
    extracted = sorted({name for folder in (run.folder / "spec").glob("*/*") if folder.is_dir()
                        for name in (cells_of(folder) or ([], []))[0]})
    codes = joined(f"{run.value('trim_code', corner):.0f} at {corner}" for corner in CORNERS
                   if run.value("trim_code", corner) is not None)
    headers = ["Figure", "tt", "ss_cold", "ff_hot", "Limit", "Source", "Run"]
    widths = [34, 12, 12, 12, 14, 12, 4]

    def picture(name, caption):
        if name not in figures:
            return paragraph(f"The figure of {caption[0].lower() + caption[1:]} is missing, because {notes[name]}.")
        return f".. figure:: {name}\n\n   {escape(caption)}"

    def origin_sentence(found, bench):
        kinds = set(found.values())
        if kinds == {"run"}:
            return f"The curves were written by the run R1 itself (the wrdata line of benches/{bench}.sp)."
        if not kinds:
            return ""
        return (f"The run R1's deck of this bench writes no waveform, so the curves come from copies of the "
                f"decks in its run folders, with the line ``{WAVEFORM_LINES[bench][1]}`` added, run in "
                "build/datasheet by ``python3 doc/datasheet.py --hand-runs``. Every figure that those copies "
                "print was checked to equal the run's.")

    def origin_run(found):
        return "R1" if set(found.values()) == {"run"} else "H1, copies of R1's decks"

    hand = sorted(HAND.glob("*/run.log"))
    hand_run = (["H1", "python3 doc/datasheet.py --hand-runs, build/datasheet", utc(max(path.stat().st_mtime for path in hand))]
                if "hand" in set(origins.get("loop", {}).values()) | set(origins.get("startup", {}).values()) else None)

    margins = origins.get("margins", {})
    margin_text = " ".join(f"At {corner} this case crosses 0 dB at {crossing / 1e6:.1f} MHz with "
                           f"{margin:.1f} deg of margin." for corner, (crossing, margin) in margins.items())

    family_table, family_runs = family_summary()
    family_runs = family_runs or ["no run of make antennas yet"]
    state = sweep_records["state"] if sweep_records else None
    if state:
        sweep_text = ("The model curves come from the sweep S1 (doc/sweep.rst), in which each process is "
                      "trimmed in the model at 27 C and 1.8 V and read with the parameters fitted at each point.")
        if state.get("values_digest") != hashlib.sha256(run.values_path.read_bytes()).hexdigest():
            sweep_text += (" S1 was made against an older values.csv than R1's, so its fits may come from "
                           "other circuits than R1's.")
    else:
        sweep_text = f"The model curves are missing, because {notes.get('sweep', 'make sweep has not run')}."
    band_rows = []
    for corner in CORNERS if state else []:
        model_row = next((row for row in sweep_records["conditions"]
                          if row["sweep"] == "corner" and row["params"] == corner), None)
        ok = model_row is not None and model_row["z_error_pct"] is not None
        worst, phase = run.value("z_error_band_worst", corner), run.value("phase_error_band_worst", corner)
        band_rows.append([corner, f"{model_row['z_error_pct']:+.2f}%" if ok else "failed",
                          f"{model_row['worst_pct']:+.2f}% at {model_row['worst_mhz']:.2f} MHz" if ok else "failed",
                          f"{run.value('z_error', corner):+.2f}%" if run.value("z_error", corner) is not None else "none",
                          f"{worst:+.2f}%" if worst is not None else "none",
                          f"{phase:+.2f} deg" if phase is not None else "none"])
    band_table = (grid(["Corner", "Model, 1 MHz", "Model, worst bin 0.1 to 20 MHz", "Channel, 1 MHz",
                        "Channel, worst bin 0.1 to 20 MHz", "Channel, worst phase"], band_rows) if band_rows else "")
    band = band_misses(run, rows)
    band_text = (f"In R1 the channel misses the project's 3% band rows at {joined(band)}, and signoff/pending "
                 "gives each cause." if band else "In R1 the channel holds every band row within 3%.")

    spread = origins.get("spread", {})
    spread_rows = []
    for label, (values, unit) in spread.items():
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        spread_rows.append([label, str(len(values)), f"{mean:+.3f} {unit}", f"{sigma:.3f} {unit}",
                            f"{min(values):+.3f} to {max(values):+.3f} {unit}"])

    misses = ("Every row with a limit is met at every corner." if not table.misses
              else "These rows miss their limits in R1:\n\n" + bullets(table.misses))
    unmeasured = ("" if not table.unmeasured else
                  "These rows have no figure in R1:\n\n" + bullets(table.unmeasured))

    corner_text = joined(
        f"{name} ({corner['process']} process, {corner['temp']:g} C, {corner['vdd']:g} V"
        + (f", {corner['res']} resistors and {corner['cap']} capacitors" if "res" in corner else "") + ")"
        for name, corner in sweep.corner_conditions(CONFIG).items())
    start = start_time(run)
    timing = timing_table(acquisition_record(run), start)
    busy_text = ("" if any(event == "BUSY falls" for event, *_ in timing) else
                 f" The record ends before BUSY falls, which is {channel.GUARD_CYCLES * channel.CLOCK_PERIOD * 1e6:g} us after pass B's window closes.")
    startups = [entry["value"] for entry in run.entries("startup")]
    startup_text = ("The bias reaches its working current while the supply is still ramping, so the start-up "
                    "time after VDD crosses 1.62 V reads 0 us at every corner and ramp. "
                    if startups and not any(startups) else
                    f"The start-up time after VDD crosses 1.62 V reads {min(startups):.2f} to {max(startups):.2f} us "
                    "over the corners and ramps. " if startups else "")
    areas = [run.value("driver_area", "the bounding box of saimp_driver"),
             run.value("bias_area", "the bounding box of saimp_bias")]
    area_text = (f", with bounding boxes of {areas[0]:.0f} and {areas[1]:.0f} um2" if None not in areas else "")
    period = channel.CLOCK_PERIOD
    sweep_run = ["S1", f"make sweep, build/sweep", state["started"]] if state else ["S1", "make sweep (missing)", ""]

    text = f""".. Generated by `make datasheet` (python3 doc/datasheet.py) from {relative(run.values_path)} and build/sweep; do not edit.

saimp datasheet
===============

{paragraph("saimp is the analog front end of a pulse-based plasma impedance probe, a SKY130 hard macro for "
           "a small-satellite instrument ASIC. It measures the impedance of a dipole antenna from 100 kHz "
           "to 20 MHz. A Gaussian-derivative pulse on VIN drives the antenna through a non-inverting driver "
           "whose feedback impedance Zf (Cf of about 10 pF with a 5-bit trim, in parallel with Rf of "
           "100 kOhm) carries the antenna current. A capacitive subtractor behind a select reads Vout - Vant "
           "in pass A and Vant - VCM in pass B, and a source follower drives the result on OUT into an "
           "external ADC. Two pulses give the two spectra, and Z = Zf Vant/(Vout - Vant) follows from "
           "their ratio, less the open admittance stored at production trim.")}

{paragraph("After the trim at 27 C and 1.8 V the |Z| error at 1 MHz stays within 1.5% at the typical corner "
           "and within 3% over 1.62 to 1.98 V and -40 to 125 C at the tt, ss and ff process corners. With "
           "slow NMOS and fast PMOS (sf) at -40 C and 1.62 V, the 50 mV narrow pulse reads |Z| at 1 MHz "
           "outside 3%, and the loaded driver's UGF is below 50 MHz; that case comes from a run outside the "
           "project's benches, and no run of the project covers a skewed process corner. These |Z| figures "
           "come from transient runs in which the devices are noiseless. Device noise makes the 1 MHz bin of "
           "one acquisition far less accurate than those figures, because the narrow pulse carries little "
           "energy there, so one acquisition does not hold |Z| at 1 MHz within 1.5%. Average the records of many "
           "acquisitions before the divide; the random error falls as the square root of their number. A "
           "controller (saimp_ctrl) holds the trim code and sequences the two passes.")}

Pins
----

{grid(pin_headers, pins)}

Operation
---------

{paragraph("Release RST_N only once the supply and VCM are valid. BUSY then stays high for 15 ms "
           "(300,000 clocks) while the 100 nF board capacitor charges to VCM through Rf, and START and "
           "TRIM_LOAD are ignored until it falls. Until the capacitor has charged the driver is railed, so "
           "an earlier acquisition would give a meaningless result.")}

{paragraph("Production trim reads a 1 MHz tone of 50 mV on VIN with the pads open and then with a 10 pF "
           "board reference, at 27 C and 1.8 V, and stores a Cf code and the open admittance. The code is "
           "loaded through TRIM_IN[4:0] with a rising edge of TRIM_LOAD, and TRIM_IN must be stable from "
           "that edge until four cycles after it. TRIM_LOAD and START must each stay high, and then low, for "
           "at least two clock periods (100 ns), because a shorter pulse can be lost between two clock "
           f"edges. Reset leaves code {trim.RESET_CODE}. In R1 the trim "
           f"stored codes {codes}.")}

{paragraph("A rising edge of START while BUSY is low runs one acquisition of two passes, and a START or "
           "TRIM_LOAD while BUSY is high is ignored. The ADC records OUT in a window that starts on FIRE's "
           f"rising edge, and the pulse on VIN must follow FIRE by {channel.PULSE_DELAY * 1e9:.0f} ns. Each "
           "record has its baseline removed, and the two records are divided in frequency.")}

Acquisition timing
------------------

{paragraph(f"The edges below are those of the controller's pins in the tt acquisition of R1, with START "
           f"rising at {start * 1e6:g} us and CLK at {1 / period / 1e6:g} MHz. START, TRIM_LOAD "
           "and RST_N each pass a two-flop synchroniser, so SEL falls two clock edges after the first edge "
           "that sees START high. ZERO holds the subtractor in reset while idle and for the first 2 us of "
           "each wait." + busy_text)}

{grid(["Event", "After START rises (us)", "After SEL falls (us)", "Clock cycles after SEL falls"], timing)}

{grid(["ADC window", "Value"], [
    ["Start", "FIRE's rising edge, within +-20 ns"],
    ["Length", f"{measure.RECORD_SECONDS * 1e6:g} us, {round(measure.RECORD_SECONDS * measure.SAMPLE_RATE)} samples at {measure.SAMPLE_RATE / 1e6:g} MS/s"],
    ["Baseline", f"a straight line fitted to the {measure.BASELINE_SECONDS * 1e6:g} us before FIRE"],
    ["Pulse", f"Gaussian derivative, tau {channel.PULSE_TAU * 1e9:g} ns, {channel.PULSE_V0 * 1e3:g} mV peak, {channel.PULSE_DELAY * 1e9:g} ns after FIRE"],
])}

{picture("datasheet_acquisition.png", "Controller pins and OUT during one acquisition at tt, from the channel bench of R1")}

Performance
-----------

{paragraph("The tables give every row of signoff/saimp.toml and of the limits file it includes, at the "
           f"three corners of the specification: {corner_text}. Every figure was made by the run R1, "
           "described under Runs below.")}

{paragraph("The source is read from each value's run folder. Extracted and schematic means that "
           f"{joined(extracted) if extracted else 'no cell'} came from their extracted layouts (capacitance "
           "only) and every other block from its schematic with estimated wire loads. Layout means the drawn "
           "core's bounding box, and model means the real-number model.")}

{paragraph("Every figure of a bench that holds the whole front end, and of the model, is with "
           f"{channel.PAD_CAP * 1e12:g} pF of pad capacitance at ANT in addition to the chip's own; the "
           "switches bench drives the select and the feedback switches alone. The noise row gives the worse "
           "of pass A and pass B.")}

Specification rows
~~~~~~~~~~~~~~~~~~

{paragraph("A limit marked stretch is a stretch row of the specification and gates nothing.")}

{list_table(headers, table.lines[False], widths)}

Project rows
~~~~~~~~~~~~

{paragraph("These rows are the project's own, printed at every corner. A limit marked project gates "
           "nothing. The others (the model's reads and trim span) gate the run as the specification's rows do.")}

{list_table(headers, table.lines[True], widths)}

{misses}

{unmeasured}

Mismatch
--------

{picture("datasheet_mismatch.png", "Mismatch samples of R1 at tt")}

{paragraph("report.json keeps only each row's worst figure, so the per-sample values are read from each "
           "sample's log in R1 (spec/channel/tt_temp_*_sample_*/command.log and "
           "spec/offset/tt_sample_*/run.log under build/signoff/saimp). Their mean +- 3 sigma was checked "
           "against the run's own values of z_error_temperature and driver_offset. doc/mismatch.rst gives "
           "a longer run of 30 samples.")}

{grid(["Figure", "Samples", "Mean", "Sigma", "Range"], spread_rows) if spread_rows else ""}

Impedance error
---------------

{picture("sweep_band.png", "|Z| and phase error after trim against frequency at each corner (model curves of S1, transistor points of R1)")}

{paragraph(sweep_text + " The circles are the channel's band figures of R1. " + band_text)}

{band_table}

{picture("sweep_conditions.png", "|Z| error against temperature and supply at the tt process (model of S1, transistor points of R1)")}

{picture("sweep_antenna.png", "|Z| error against the antenna's C0, plasma frequency and collision rate at tt (model of S1)")}

Family of antennas
------------------

{paragraph("The channel is also judged on the project's family of thirteen antennas (tests/cases/antennas.csv): "
           "bare capacitors of 2 and 20 pF, plasmas from 50 kHz to 30 MHz with C0 from 5 to 20 pF and collision "
           "ratios from 0.02 to 1. Each is measured as the host measures it, with opposed pulses and the wide V0 "
           "from the narrow records, and its plasma is fitted to the records. The per-bin columns take the "
           "antennas whose ring dies inside the record (bare capacitors, Q up to 3, or up to 10 resonating at "
           "0.5 MHz or above), and the fit columns every plasma resonating inside the band. The figures come "
           "from " + joined(family_runs) + ", with saimp_driver and saimp_bias extracted and every other block "
           "as its schematic, and doc/antennas.rst gives each antenna.")}

{family_table}

Driver loop
-----------

{picture("datasheet_loop.png", f"Driver loop gain and phase at each corner ({origin_run(origins.get('loop', {}))})")}

{paragraph("The loop is broken at the driver's inverting input by a Tian probe in benches/driver_loop.sp. The "
           "plotted case is code 16 with the antenna connected, while the bench's row takes the lowest "
           f"margin of five cases (codes 0, 16 and 31, with the antenna and with open pads). {margin_text} "
           + origin_sentence(origins.get("loop", {}), "driver_loop"))}

Start-up
--------

{picture("datasheet_startup.png", f"Driver reference current while the supply ramps ({origin_run(origins.get('startup', {}))})")}

{paragraph(startup_text + origin_sentence(origins.get("startup", {}), "startup"))}

Layout
------

{paragraph(f"The driver and bias are drawn{area_text}. The driver's input pair is "
           "common-centroid in two rows with dummies, inside an isolated p-well in deep n-well. The pictures "
           "are drawn by ``make layout-plots`` from build/layout.")}

.. image:: saimp_driver_layout.png

.. image:: saimp_bias_layout.png

Runs
----

{grid(["Run", "What", "Finished"], [
    ["R1", f"signoff run {CONFIG}, in build/signoff/saimp, verdict {run.report.get('verdict')}", run.finished],
    sweep_run,
] + ([hand_run] if hand_run else []))}

{paragraph("R1: " + run.source_sentence())}
"""
    OUTPUT.write_text(text.replace("\n\n\n", "\n\n"))
    say(f"wrote {relative(OUTPUT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hand-runs", action="store_true",
                        help="run copies of the driver_loop and startup decks with their wrdata lines first")
    args = parser.parse_args()
    problems = []
    try:
        run = LastRun()
        if args.hand_runs:
            hand_runs(run)
        figures, origins, notes = set(), {}, {}

        def attempt(name, action):
            try:
                result = action(ROOT / "doc" / name)
                figures.add(name)
                return result
            except (DatasheetError, sweep.SweepError, channel.ChannelError, OSError, ValueError) as error:
                notes[name] = str(error).rstrip(".")
                problems.append(f"{name}: {error}")
                say(f"FAILED: {name}: {error}")
                return None

        # figures from the run
        attempt("datasheet_acquisition.png", lambda path: plot_acquisition(run, path))
        def mismatch(path):
            origins["spread"] = mismatch_samples(run)
            check_spread(run, origins["spread"])
            plot_mismatch(origins["spread"], path)

        attempt("datasheet_mismatch.png", mismatch)
        found = attempt("datasheet_loop.png", lambda path: plot_loop(run, path))
        if found:
            origins["loop"], origins["margins"] = found
        origins["startup"] = attempt("datasheet_startup.png", lambda path: plot_startup(run, path)) or {}

        # figures from the sweep
        records = None
        try:
            records = sweep.read_records()
            if records["state"].get("failures"):
                problems.append("the sweep's record lists failed points")
        except sweep.SweepError as error:
            notes["sweep"] = str(error).rstrip(".").replace("`", "")
            problems.append(str(error))
            say(f"FAILED: {error}")
        for name in ("sweep_band.png", "sweep_conditions.png", "sweep_antenna.png"):
            if records:
                attempt(name, lambda path: sweep.draw(records, run.values, [path.name]))
            else:
                notes[name] = notes["sweep"]
        for name in LAYOUT_PICTURES:
            if not (ROOT / "doc" / name).exists():
                problems.append(f"doc/{name} is missing; run make layout-plots")

        write(run, records, figures, origins, notes)
    except DatasheetError as error:
        print(f"datasheet: ERROR: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
    if problems:
        for problem in problems:
            print(f"datasheet: FAILED: {problem}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
