#!/usr/bin/env python3
"""Tables of the corners, mismatch and crossings runs"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WATCHED = ["cells", "benches", "saimp", "rtl", "signoff", "crossings"]
FAILURE_LINE = re.compile(r"FAILED|Traceback|\bError\b|\w+Error:|\berror:|exit code|timed out|time-out")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def say(text):
    print(f"tables: {text}", flush=True)


def git(*args):
    result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def source_state():
    """Commit, changed files and a digest of the watched folders as they are now."""
    head = git("rev-parse", "--short", "HEAD").strip()
    subject = git("log", "-1", "--format=%s").strip()
    stat = git("diff", "--stat", "HEAD", "--", *WATCHED).strip().splitlines()
    untracked = git("ls-files", "--others", "--exclude-standard", "--", *WATCHED).split()
    files = sorted(set(git("ls-files", "--", *WATCHED).split() + untracked))
    digest = hashlib.sha1()
    for name in files:
        path = ROOT / name
        if path.is_file():
            digest.update(name.encode() + b"\0" + path.read_bytes())
    return {"head": head, "subject": subject, "stat": stat, "untracked": untracked, "digest": digest.hexdigest()}


def layout_cells(config):
    """Cells that a configuration simulates extracted."""
    data = tomllib.loads((ROOT / config).read_text())
    keys = ("layout", "extracted", "parasitics", "netlist")
    library = data.get("library", {})
    drawn = [name for name in library.get("cells", []) if any(key in library for key in keys)]
    drawn += [cell["name"] for cell in data.get("cell", []) if any(key in cell for key in keys)]
    return sorted(set(drawn))


def config_of(command):
    words = command.split()
    for word in words:
        if word.endswith(".toml"):
            return word
    raise TableError(f"no configuration in the command {command!r}")


# State before a run

def write_state(folder, command):
    folder = ROOT / folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("status", "sim.log", "state.json"):
        (folder / stale).unlink(missing_ok=True)
    state = source_state()
    state["command"] = command
    state["started"] = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    state["extracted"] = layout_cells(config_of(command))
    (folder / "state.json").write_text(json.dumps(state, indent=1) + "\n")
    say(f"{folder.relative_to(ROOT)}: run starts on {state['head']}, "
        f"{len(state['stat'])} lines of diff stat, extracted cells: {state['extracted'] or 'none'}")


# Run folder as signoff sim left it

class Run:
    def __init__(self, folder):
        self.folder = ROOT / folder
        self.name = str(pathlib.Path(folder))
        state_file = self.folder / "state.json"
        if not state_file.exists():
            raise TableError(f"{self.name}: no state.json, so the run was not started by make")
        self.state = json.loads(state_file.read_text())
        status_file = self.folder / "status"
        if not status_file.exists():
            raise TableError(f"{self.name}: no status file, so the run did not finish")
        text = status_file.read_text().strip()
        if not text.isdigit():
            raise TableError(f"{self.name}/status holds {text!r}, not an exit code")
        self.status = int(text)
        self.log = (self.folder / "sim.log").read_text() if (self.folder / "sim.log").exists() else ""
        self.spec = self.folder / "run" / "spec"

        # a run stopped by a signal leaves no table, and its samples are read from their logs alone
        self.stopped = self.status >= 128
        if self.stopped and not (self.spec / "values.csv").exists():
            say(f"{self.name} was stopped before it finished and left no values.csv")
            self.values = []
        else:
            self.values = read_values(self.spec / "values.csv")

    def value(self, row, where):
        """Value of a row at one place, or None where the run gave none."""
        found = [entry for entry in self.values if entry["row"] == row and entry["where"] == where]
        if len(found) > 1:
            raise TableError(f"{self.name}: row {row} has {len(found)} values at {where}")
        return found[0] if found else None

    def outcome(self, bench, folder, label):
        """Why a run of a bench gave no value: not run, or failed with its text."""
        path = self.spec / bench / folder
        if not path.is_dir():
            return "not run", f"{bench} at {label} has no run folder in {self.name}"
        text = failure_text(path)
        if text is None:
            for line in self.log.splitlines():
                if line.startswith(f"{bench} {label}:") and ("failed" in line.lower() or "exit code" in line):
                    text = line.strip()
        if text is None:
            raise TableError(f"{path.relative_to(ROOT)} ran and shows no failure, but its figure is missing")
        return "failed", f"{bench} at {label}: {text}"


    def mismatch_failure(self, bench, path, figure):
        """signoff's summary of failed samples, for a sample whose log names no error."""
        for line in self.log.splitlines():
            if line.startswith(f"{bench} ") and " mismatch: " in line and "failed" in line:
                return f"no {figure} in its log; signoff reports {line.strip()}"
        raise TableError(f"{path.relative_to(ROOT)} prints no {figure}, and neither it nor signoff shows a failure")


def read_values(path):
    if not path.exists():
        raise TableError(f"{path.relative_to(ROOT)} is missing, so the run left no table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != wanted:
            raise TableError(f"{path.relative_to(ROOT)} has columns {reader.fieldnames}, expected {wanted}")
        entries = list(reader)
    for number, entry in enumerate(entries, start=2):
        try:
            entry["value"] = float(entry["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path.relative_to(ROOT)} line {number}: value {entry['value']!r} is not a number")
        if not math.isfinite(entry["value"]):
            raise TableError(f"{path.relative_to(ROOT)} line {number}: value {entry['value']!r} is not finite")
        if entry["netlist"] not in ("schematic", "extracted"):
            raise TableError(f"{path.relative_to(ROOT)} line {number}: netlist {entry['netlist']!r} is unknown")
    say(f"read {len(entries)} values from {path.relative_to(ROOT)}")
    return entries


def run_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    raise TableError(f"{folder.relative_to(ROOT)} holds no run log")


def figures_of(folder):
    """Figures printed as NAME = NUMBER in one run's log."""
    figures = {}
    for line in run_log(folder).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def failure_text(folder):
    """Last error line of a run's log, or None when it shows none."""
    text = run_log(folder).read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines()
             if FAILURE_LINE.search(line)]
    return lines[-1] if lines else None


def seed_of(folder):
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.exists():
            match = re.search(r"^\.option\s+seed\s*=\s*(\d+)", path.read_text(), re.MULTILINE)
            if match:
                return int(match.group(1))
    raise TableError(f"{folder.relative_to(ROOT)} names no seed")


# Limits of a configuration

def rows_of(config):
    """Rows of a configuration and of what it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def missed(value, row, corner):
    """True where a row with a bound applies at the corner and the value is outside it."""
    if "corners" in row and corner not in row["corners"]:
        return False
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


class Figure:
    def __init__(self, label, row, bench, limit, unit, style, at=None, judged=None):
        self.label, self.row, self.bench, self.limit = label, row, bench, limit
        self.unit, self.style, self.at = unit, style, at
        self.judged = judged or [row]

    def where(self, corner):
        return f"{corner} {self.at}" if self.at else corner

    def folder(self, corner):
        return f"{corner}_{self.at.replace('=', '_')}" if self.at else corner

    def cell(self, run, rows, corner, notes, misses):
        """Text of one table cell, with every failed or missed case added to the lists."""
        entry = run.value(self.row, self.where(corner))
        if entry is None:
            kind, text = run.outcome(self.bench, self.folder(corner), self.where(corner))
            notes.append(text)
            return kind
        if entry["unit"] != self.unit.strip():
            raise TableError(f"{run.name}: row {self.row} is in {entry['unit']!r}, expected {self.unit.strip()!r}")
        text = format(entry["value"], self.style) + (f" {self.unit}" if self.unit and self.unit != "%" else self.unit)
        for name in self.judged:
            if name not in rows:
                raise TableError(f"the configuration has no row {name}")
            if missed(entry["value"], rows[name], corner):
                misses.append(f"{self.label} is {text} at {self.where(corner)}, outside its limit ({self.limit})")
                return f"{text} (missed)"
        return text


# reStructuredText

def grid(headers, rows):
    """A simple reStructuredText table with one or more header lines."""
    headers = [[escape(text) for text in row] for row in headers]
    rows = [[escape(text) for text in row] for row in rows]
    cells = headers + rows
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(headers[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule] + [line(row) for row in headers] + [rule] + [line(row) for row in rows] + [rule])


def state_paragraph(runs):
    """When and on what sources the runs were made."""
    lines = []
    now = source_state()
    for run in runs:
        state = run.state
        if state["stat"]:
            files = ", ".join(line.split("|")[0].strip() for line in state["stat"][:-1])
            diff = f"with uncommitted changes in {files} ({state['stat'][-1].strip()})"
        else:
            diff = "with no uncommitted changes to cells, benches, saimp, rtl, signoff or crossings"
        untracked = f" Untracked files then were {', '.join(state['untracked'])}." if state["untracked"] else ""
        changed = "" if now["digest"] == state["digest"] else (
            f" The sources have changed since the run started (now at commit {now['head']}, "
            f"{now['stat'][-1].strip() if now['stat'] else 'with no uncommitted changes'}). signoff copied the "
            "cell netlists when the run started, so the figures are those of the circuits named above, "
            "and a new run may differ.")
        lines.append(f"``{state['command']}`` was started at {state['started']} on commit {state['head']} "
                     f"({state['subject']}), {diff}.{untracked}{changed}")
    return "\n\n".join(paragraph(line) for line in lines)


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_sentence(runs):
    kinds = sorted({entry["netlist"] for run in runs for entry in run.values})
    drawn = sorted({cell for run in runs for cell in run.state["extracted"]})
    if drawn:
        extracted = sorted({entry["row"] for run in runs for entry in run.values if entry["netlist"] == "extracted"})
        rows = (f"The run's table marks {joined(extracted)} as extracted, and every other row as schematic."
                if extracted else "The run's table still marks every row as schematic, because each bench "
                "also holds cells that are not drawn yet.")
        return (f"The cells {joined(drawn)} had a layout key in the configuration at the time of the run "
                f"and were simulated extracted, with every other cell from its schematic. {rows}")
    if kinds and kinds != ["schematic"]:
        raise TableError(f"values name netlists {kinds}, but the configuration named no layout key")
    return ("No cell had a layout key in the configuration at the time of the run, so every figure comes "
            "from the schematics with estimated wire loads.")


def escape(text):
    return str(text).replace("|", "\\|")


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def bullet_list(items):
    return "\n".join(textwrap.fill(escape(item), width=100, initial_indent="- ", subsequent_indent="  ",
                                    break_long_words=False, break_on_hyphens=False) for item in items)


def write(path, text):
    (ROOT / path).write_text(text)
    say(f"wrote {path}")


# Corners table

CORNERS = ["tt", "ss_cold", "ff_hot"]

CORNER_FIGURES = [
    Figure("|Z| error at 1 MHz after trim", "z_error", "channel", "1.5% at tt, 3% at every corner", "%", "+.2f",
           judged=["z_error_typical", "z_error"]),
    Figure("|Z| error at 1 MHz, mean and 3 sigma over mismatch, -40 C and 125 C", "z_error_temperature",
           "channel", "3%", "%", "+.2f"),
    Figure("|Z| error at 10 MHz after trim", "z_error_10mhz", "channel", "3% (stretch)", "%", "+.2f"),
    Figure("|Z| error at 1 MHz before trim", "z_error_untrimmed", "channel", "reported", "%", "+.1f"),
    Figure("Phase error of Z at 1 MHz after trim", "phase_error", "channel", "3 deg (project)", "deg", "+.2f"),
    Figure("Worst |Z| error over 0.1 to 20 MHz after trim", "z_error_band_worst", "channel", "3% (project)",
           "%", "+.2f"),
    Figure("|Z| at 1 MHz, V0 of 50 mV against 10 mV", "amplitude_gain", "linearity", "0.2% (project)", "%",
           "+.2f"),
    Figure("Phase at 1 MHz, V0 of 50 mV against 10 mV", "amplitude_phase", "linearity", "0.5 deg (project)",
           "deg", "+.2f"),
    Figure("Driver open-loop UGF, loaded, lowest case", "driver_ugf", "driver_loop", "at least 50 MHz",
           "MHz", ".1f"),
    Figure("Driver loop phase margin, lowest case", "driver_pm", "driver_loop", "at least 50 deg", "deg", ".1f"),
    Figure("Subtractor loop phase margin, worse mode", "subtractor_pm", "subtractor_loop", "at least 50 deg",
           "deg", ".1f"),
    Figure("Bias start-up, 1 us ramp", "startup", "startup", "at most 5 us", "us", ".2f", at="ramp_us=1"),
    Figure("Bias start-up, 100 us ramp", "startup", "startup", "at most 5 us", "us", ".2f", at="ramp_us=100"),
    Figure("Supply power", "power", "power", "at most 7 mW at tt", "mW", ".2f"),
    Figure("Largest excursion from bias during the pulse", "excursion", "channel", "at most 300 mV", "mV", ".0f"),
    Figure("Driver output offset, mean and 3 sigma over mismatch", "driver_offset", "offset", "reported",
           "mV", ".2f"),
    Figure("Input-referred noise at 1 MHz (estimate from .noise)", "noise", "noise", "20 nV/rtHz (stretch)",
           "nV/rtHz", ".0f"),
    Figure("Stored trim code", "trim_code", "channel", "3 to 28", "", ".0f"),
]


def write_corners(folder, output):
    run = Run(folder)
    rows = rows_of(config_of(run.state["command"]))
    notes, misses = [], []
    table = []
    for figure in CORNER_FIGURES:
        if rows[figure.row].get("samples"):
            table.append([figure.label] + ["not run"] * len(CORNERS) + [figure.limit])
            continue
        say(f"corners: {figure.label}")
        table.append([figure.label] + [figure.cell(run, rows, corner, notes, misses) for corner in CORNERS]
                     + [figure.limit])

    intro = paragraph("The table below gives every figure of the results table in the README at the three "
                      "corners of the specification, with no mismatch. The channel is trimmed at 27 C and "
                      f"1.8 V and then read at the corner. {netlist_sentence([run])}")
    text = f"""Corners
=======

{intro}

{grid([["Figure"] + CORNERS + ["Limit"]], table)}

The two mismatch rows are not run here, because this run has no mismatch samples. They come from
``make mc`` and are given in the mismatch document. Supply power is judged at tt alone, and is
printed at the other corners for reference.

How it was made
---------------

The table is made by ``make corners``, which runs every bench of ``signoff/saimp.toml`` at tt,
ss_cold and ff_hot and then writes this file with ``doc/tables.py``.

{state_paragraph([run])}
"""
    text += failure_section(run, notes, misses)
    write(output, text)
    return not notes


def failure_section(run, notes, misses):
    text = ""
    if run.status != 0 or notes:
        text += f"\nFailed runs\n-----------\n\nsignoff sim ended with exit code {run.status}.\n"
        if notes:
            text += "\n" + bullet_list(dict.fromkeys(notes)) + "\n"
    if misses:
        text += "\nMissed rows\n-----------\n\n" + bullet_list(misses) + "\n"
    return text


# Crossings table

CASES = [
    ("slow_cold", "ss, 1.62 V, -40 C, res and cap high (the ss_cold corner)"),
    ("fast_hot_low", "ff, 1.62 V, 125 C, res and cap low (ff_hot at the low supply)"),
    ("ss_rc_low_cold", "ss, 1.62 V, -40 C, res and cap low"),
    ("ss_rc_low_hot", "ss, 1.62 V, 125 C, res and cap low"),
    ("ff_rc_high_cold", "ff, 1.98 V, -40 C, res and cap high"),
    ("ff_rc_high_hot", "ff, 1.98 V, 125 C, res and cap high"),
]

CROSSING_FIGURES = [
    ("short", Figure("Driver UGF", "driver_ugf", "driver_loop", "at least 50 MHz", "MHz", ".1f")),
    ("short", Figure("Driver PM", "driver_pm", "driver_loop", "at least 50 deg", "deg", ".1f")),
    ("short", Figure("Subtractor PM, record", "subtractor_pm_record", "subtractor_loop", "at least 50 deg",
                     "deg", ".1f")),
    ("short", Figure("Subtractor PM, reset", "subtractor_pm_reset", "subtractor_loop", "at least 50 deg",
                     "deg", ".1f")),
    ("short", Figure("Start-up, 1 us", "startup", "startup", "at most 5 us", "us", ".2f", at="ramp_us=1")),
    ("short", Figure("Start-up, 100 us", "startup", "startup", "at most 5 us", "us", ".2f", at="ramp_us=100")),
    ("short", Figure("Select Ron", "ron_select", "switches", "at most 600 Ohm", "Ohm", ".0f")),
    ("short", Figure("Trim wRC", "trim_switch_wrc", "switches", "at most 0.05", "", ".4f")),
    ("short", Figure("Power", "power", "power", "reported", "mW", ".2f")),
    ("channel", Figure("|Z| error", "z_error", "channel", "within 3%", "%", "+.2f")),
    ("channel", Figure("Trim code", "trim_code", "channel", "3 to 28", "", ".0f")),
    ("channel", Figure("Phase error", "phase_error", "channel", "within 3 deg", "deg", "+.2f")),
    ("channel", Figure("Band |Z| worst", "z_error_band_worst", "channel", "within 3%", "%", "+.2f")),
    ("channel", Figure("Band phase worst", "phase_error_band_worst", "channel", "within 3 deg", "deg", "+.2f")),
    ("channel", Figure("Wide excursion", "wide_excursion", "channel", "at most 300 mV", "mV", ".0f")),
]


def write_crossings(folder, output):
    runs = {part: Run(pathlib.Path(folder) / part) for part in ("short", "channel")}
    rows = rows_of(config_of(runs["short"].state["command"]))
    notes, misses = [], []
    table = [["Limit"] + [figure.limit for _, figure in CROSSING_FIGURES]]
    for case, _ in CASES:
        say(f"crossings: {case}")
        table.append([case] + [figure.cell(runs[part], rows, case, notes, misses)
                               for part, figure in CROSSING_FIGURES])
    headers = [["Case"] + [figure.label for _, figure in CROSSING_FIGURES]]

    # check the trim and read temperatures of every channel run that gave a value
    corners = {corner["name"]: corner for corner in
               tomllib.loads((ROOT / config_of(runs["channel"].state["command"])).read_text())["corner"]}
    for case, _ in CASES:
        if runs["channel"].value("z_error", case):
            check_temperatures(runs["channel"].spec / "channel" / case, corners[case]["temp"])
    cases = bullet_list(f"{case}: {about}" for case, about in CASES)

    if notes or misses:
        verdict = "These cases stop a block or miss a row:\n\n" + bullet_list(dict.fromkeys(notes + misses))
    else:
        verdict = "No block stops working and no row is missed at any of the six cases."

    text = f"""Crossings
=========

The specification's corners pair slow transistors with cold, low supply and high passives, and
fast transistors with hot, high supply and low passives. The crossings below run each block's
shortest bench, and the channel once, at slow and cold (which is the ss_cold corner), at fast and
hot with the low supply, and with each process against the opposite passives at both ends of the
temperature range. Each process keeps its own supply end.

{cases}

{paragraph("Each case sets process, supply, temperature and the resistor and capacitor corners together. "
           "The channel is trimmed at 27 C and 1.8 V on the case's process and passives, and then read at "
           "the case. " + netlist_sentence(runs.values()))}

{grid(headers, table)}

The subtractor bench judges both of its modes. The subtractor's pm_deg is the worse of the two
columns above. The specification states supply power at the typical corner only, so it is
reported here. The select Ron, trim wRC, trim code and phase error limits are the project's own
rows.

{verdict}

The ngspice logs of every channel run were checked: the trim reads ran at 27 C and the acquisition
at the temperature of its case.

How it was made
---------------

The cases are the corners of ``crossings/saimp_crossings.toml``, which repeats the library, cells
and benches of ``signoff/saimp.toml`` with its own corners and rows. It is kept outside
``signoff/``, so CI does not run it. ``make crossings`` checks it with ``signoff validate``, runs
the short benches and then the channel, and writes this file with ``doc/tables.py``.

{state_paragraph(runs.values())}
"""
    for part, run in runs.items():
        if run.status != 0:
            text += f"\nsignoff sim of the {part} benches ended with exit code {run.status}.\n"
    write(output, text)
    return not notes


# Mismatch run

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (-?[0-9.]+)")


def analysis_temps(path):
    return {float(value) for value in ANALYSIS_TEMP.findall(path.read_text(errors="replace"))}


def check_temperatures(folder, temp):
    """Trim reads at 27 C and the acquisition at the read temperature, as ngspice reports them."""
    trims = sorted(folder.glob("read_open_*.log")) + sorted(folder.glob("read_ref_*.log"))
    # mismatch samples run one acquisition, the corner runs a narrow and a wide one
    acquisition = folder / "acq.log" if (folder / "acq.log").exists() else folder / "acq_narrow.log"
    if not trims or not acquisition.exists():
        raise TableError(f"{folder.relative_to(ROOT)} lacks its trim or acquisition logs")
    for path in trims:
        if analysis_temps(path) != {27.0}:
            raise TableError(f"{path.relative_to(ROOT)} ran at {analysis_temps(path)} C, not at 27 C")
    if analysis_temps(acquisition) != {float(temp)}:
        raise TableError(f"{acquisition.relative_to(ROOT)} ran at {analysis_temps(acquisition)} C, not {temp} C")


class Spread:
    """One figure over the samples of one place."""

    def __init__(self, run, bench, prefix, figure, expected, temp=None):
        self.samples, self.failures, self.unfinished = [], [], []
        self.expected = expected
        folders = sorted(run.spec.glob(f"{bench}/{prefix}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        self.count = len(folders)
        if self.count != expected and not run.stopped:
            raise TableError(f"{run.name}: {self.count} samples of {bench} at {prefix}, expected {expected}")
        for path in folders:
            sample = int(path.name.rsplit("_", 1)[1])
            figures = figures_of(path) if any(path.glob("*.log")) else {}
            if figure in figures and failure_text(path) is None:
                if temp is not None:
                    check_temperatures(path, temp)
                self.samples.append((sample, seed_of(path), figures[figure]))
            elif run.stopped and (not any(path.glob("*.log")) or failure_text(path) is None):
                self.unfinished.append(sample)
            else:
                text = failure_text(path) or run.mismatch_failure(bench, path, figure)
                self.failures.append((sample, seed_of(path), text))
        say(f"mismatch: {bench} {prefix}: {len(self.samples)} of {expected} samples gave {figure}")
        self.complete = len(self.samples) >= 2
        if not self.complete:
            return
        values = [value for _, _, value in self.samples]
        self.mean = statistics.mean(values)
        self.sigma = statistics.stdev(values)
        self.worst = max(self.samples, key=lambda item: abs(item[2]))

    def check_against(self, run, row, where):
        """Compare mean +- 3 sigma with what signoff computed for the row."""
        entries = [entry["value"] for entry in run.values if entry["row"] == row
                   and entry["where"].split(",")[0] == where and "3sigma" in entry["where"]]
        if not entries:
            return f"signoff gave no {row} value at {where}"
        expected = sorted([self.mean - 3 * self.sigma, self.mean + 3 * self.sigma])
        if len(entries) != 2 or any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(sorted(entries), expected)):
            raise TableError(f"{run.name}: {row} at {where} reads {entries}, the samples give {expected}")
        return None


def write_mismatch(folder, output):
    run = Run(folder)
    match = re.search(r"--samples\s+(\d+)", run.state["command"])
    if not match:
        raise TableError(f"{run.name}: the command names no --samples")
    count = int(match.group(1))
    rows = rows_of(config_of(run.state["command"]))
    limit = rows["z_error_temperature"]

    spreads = [
        ("|Z| error at 1 MHz, read at -40 C", "%", Spread(run, "channel", "tt_temp_-40", "z_error_pct", count, -40),
         "z_error_temperature", "tt temp=-40"),
        ("|Z| error at 1 MHz, read at 125 C", "%", Spread(run, "channel", "tt_temp_125", "z_error_pct", count, 125),
         "z_error_temperature", "tt temp=125"),
        ("Driver output offset", "mV", Spread(run, "offset", "tt", "vout_offset_mv", count),
         "driver_offset", "tt"),
    ]

    table, failures, cross, stopped = [], [], [], []
    for label, unit, spread, row, where in spreads:
        for number, seed, text in spread.failures:
            failures.append(f"{label}, sample {number} (seed {seed}): {text}")
        if spread.unfinished or spread.count < count:
            stopped.append(f"{label}: {len(spread.samples)} of {count} samples finished, "
                           f"{len(spread.failures)} failed, {len(spread.unfinished)} were stopped while running "
                           f"and {count - spread.count} never started")
        if not spread.complete:
            empty = "failed" if spread.failures else "not run"
            table.append([label, f"{len(spread.samples)} of {count}"] + [empty] * 5 + [unit])
            continue
        sample, seed, worst = spread.worst
        table.append([label, f"{len(spread.samples)} of {count}", f"{spread.mean:+.3f}",
                      f"{spread.sigma:.3f}", f"{spread.mean - 3 * spread.sigma:+.3f}",
                      f"{spread.mean + 3 * spread.sigma:+.3f}", f"{worst:+.3f} (sample {sample}, seed {seed})",
                      unit])
        note = spread.check_against(run, row, where)
        if note:
            cross.append(note)

    # judge the 3 sigma row at both temperatures
    verdicts = []
    for label, _, spread, _, _ in spreads[:2]:
        if not spread.complete:
            verdicts.append(f"{label}: not judged, because fewer than two samples finished")
            continue
        partial = "" if len(spread.samples) == count else f" over {len(spread.samples)} samples only"
        low, high = spread.mean - 3 * spread.sigma, spread.mean + 3 * spread.sigma
        inside = limit["min"] <= low and high <= limit["max"]
        verdicts.append(f"{label}: mean +- 3 sigma from {low:+.3f}% to {high:+.3f}%{partial}, "
                        f"{'within' if inside else 'outside'} the specification's {limit['max']:g}%")

    nominal = run.value("z_error", "tt")
    if nominal is None and run.stopped and (run.spec / "channel" / "tt").is_dir():
        figures = figures_of(run.spec / "channel" / "tt")
        if "z_error_pct" in figures and failure_text(run.spec / "channel" / "tt") is None:
            nominal = {"value": figures["z_error_pct"]}
    nominal_text = (f"Without mismatch, the same run reads {nominal['value']:+.3f}% at tt and 27 C."
                    if nominal else "The same run's channel at tt without mismatch gave no value: "
                    + run.outcome("channel", "tt", "tt")[1])

    headers = [["Figure", "Samples", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Worst sample", "Unit"]]
    text = f"""Mismatch
========

Each mismatch sample of the channel is trimmed at 27 C and 1.8 V and then read at -40 C and at
125 C, at the tt process. The trim and the read of one sample draw the same mismatch, because they
share the header and netlist. The driver's output offset is read on the same samples. Sigma is the
sample standard deviation, and the worst sample is the one furthest from zero.

{paragraph(netlist_sentence([run]))}

{grid(headers, table)}

{bullet_list(verdicts)}

{paragraph(nominal_text + " Every sample's trim reads were checked to run at 27 C, and its acquisition "
           "at the read temperature, in the ngspice logs.")}

{paragraph(f"CI keeps the specification's 10 samples. This run is made outside CI with {count} samples, "
           "whose seeds are the sample numbers.")}
"""
    if stopped:
        text += ("\nStopped run\n-----------\n\n"
                 + paragraph("The run was stopped before every sample had run, so the statistics above "
                             "cover the finished samples only.") + "\n\n" + bullet_list(stopped) + "\n")
    if failures:
        text += "\nFailed samples\n--------------\n\nThe failed samples are left out of the statistics above.\n\n"
        text += bullet_list(failures) + "\n"
    if cross:
        text += "\n" + paragraph("signoff's own 3 sigma values could not be compared: " + "; ".join(cross) + ".") + "\n"
    text += f"""
How it was made
---------------

The run is made by ``make mc``, which writes this file with ``doc/tables.py`` from each sample's log.

{state_paragraph([run])}
"""
    if run.status != 0:
        text += f"\nsignoff sim ended with exit code {run.status}.\n"
    write(output, text)
    return not failures and not stopped


# Crossings configuration against the project's

def same_entries(copy, original):
    copied = tomllib.loads((ROOT / copy).read_text())
    source = tomllib.loads((ROOT / original).read_text())
    for key in ("library", "cell", "bench"):
        if copied.get(key) != source.get(key):
            raise TableError(f"the [{key}] entries of {copy} differ from those of {original}; copy them again")
    if "include" in copied:
        raise TableError(f"{copy} includes {copied['include']}; it must carry its own corners and rows")
    say(f"{copy} repeats the library, cells and benches of {original}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    state = commands.add_parser("state", help="record the sources before a run")
    state.add_argument("folder")
    state.add_argument("--command", dest="sim_command", required=True)
    same = commands.add_parser("same-entries", help="compare a copied configuration with its original")
    same.add_argument("copy")
    same.add_argument("original")
    for name in ("corners", "mismatch", "crossings"):
        writer = commands.add_parser(name, help=f"write the {name} document")
        writer.add_argument("folder")
        writer.add_argument("output")
    args = parser.parse_args()

    try:
        if args.command == "state":
            write_state(args.folder, args.sim_command)
        elif args.command == "same-entries":
            same_entries(args.copy, args.original)
        else:
            complete = WRITERS[args.command](args.folder, args.output)
            if not complete:
                say("the document lists failed or missing runs")
                sys.exit(1)
    except TableError as error:
        print(f"tables: ERROR: {error}", file=sys.stderr, flush=True)
        sys.exit(2)


WRITERS = {"corners": write_corners, "crossings": write_crossings, "mismatch": write_mismatch}

if __name__ == "__main__":
    main()
