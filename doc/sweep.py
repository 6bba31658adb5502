#!/usr/bin/env python3
"""Model sweeps of the saimp channel"""

import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import time
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from saimp import family, measure, plasma  # noqa: E402

BUILD = ROOT / "build/sweep"
CONFIG = "signoff/saimp.toml"
LAST_RUN = ROOT / "build/signoff/saimp"
JOBS = 2
# each fit runs its three AC decks side by side, so the fits go one at a time
FIT_JOBS = 1

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND = (100e3, 20e6)
BIN = 1.0 / measure.RECORD_SECONDS

# points of the sweeps
TEMPS = [-40, 0, 27, 85, 125]
VDDS = [1.62, 1.71, 1.8, 1.89, 1.98]
C0S = [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12]
PLASMAS = [0.0, 0.25e6, 0.5e6, 0.617e6, 1.0e6, 1.5e6, 2.0e6]
COLLISIONS = [0.02, 0.05, 0.1, 0.17, 0.3, 0.5]
SPOT_ANTENNA = measure.Antenna(c0=6e-12, plasma_hz=1.5e6, collision_ratio=0.05)
FAMILY = ROOT / "tests/cases/antennas.csv"

# transistor band rows of the channel, by frequency
BAND_ROWS = [(0.1e6, "z_error_band_0p1"), (0.2e6, "z_error_band_0p2"), (0.5e6, "z_error_band_0p5"),
             (0.6e6, "z_error_band_0p6"), (1e6, "z_error"), (2e6, "z_error_band_2"), (5e6, "z_error_band_5"),
             (10e6, "z_error_10mhz"), (15e6, "z_error_band_15"), (20e6, "z_error_band_20")]
PHASE_WORST_ROW = "phase_error_band_worst"

# model figures named for each corner
SPOT_MHZ = [0.1, 0.6, 1, 20]

# transistor read of the spot antenna, from the record that its make sim leaves
SPOT_COMMAND = "make sim CORNER=tt C0=6p PLASMA_HZ=1.5e6 COLLISION=0.05"
SPOT_RECORD = ROOT / "build/sim/tt-c06p-plasma1.5e6-collision0.05/spec/channel/tt/record.json"

SUMMARY_FIELDS = ["z_kohm", "z_error_pct", "phase_error_deg", "worst_pct", "worst_mhz", "phase_worst_deg",
                  "phase_worst_mhz", "clipped"]
FIT_FIELDS = ["plasma_fit_pct", "collision_fit_pct", "fit_flags"]
ANTENNA_FIELDS = ["sweep", "c0_pf", "plasma_mhz", "collision_ratio", "code", *SUMMARY_FIELDS, *FIT_FIELDS, "status"]
CONDITION_FIELDS = ["sweep", "temp_c", "vdd_v", "params", "code", *SUMMARY_FIELDS, "status"]
BAND_FIELDS = ["corner", "freq_mhz", "z_error_pct", "phase_error_deg"]


class SweepError(RuntimeError):
    pass


def say(text):
    print(f"sweep: {text}", flush=True)


def band_freqs():
    count = int(round((BAND[1] - BAND[0]) / BIN))
    return BAND[0] + BIN * np.arange(count + 1)


# Records of the last signoff run

def read_values(path=LAST_RUN / "spec/values.csv"):
    """Every row of the last signoff run, or None when there is none."""
    if not path.exists():
        say(f"{path.relative_to(ROOT)} is missing, so the channel's figures are left out")
        return None
    with path.open(newline="") as handle:
        entries = list(csv.DictReader(handle))
    for entry in entries:
        entry["value"] = float(entry["value"])
    return entries


def value_at(values, row, where):
    found = [entry["value"] for entry in values or [] if entry["row"] == row and entry["where"] == where]
    if len(found) > 1:
        raise SweepError(f"row {row} has {len(found)} values at {where}")
    return found[0] if found else None


def transistor_band(values):
    """Transistor |Z| error at the channel's band points, by corner: [(freq, error)]."""
    band = {}
    for corner in CORNERS:
        points = [(freq, value_at(values, row, corner)) for freq, row in BAND_ROWS]
        band[corner] = [(freq, error) for freq, error in points if error is not None]
    return band


def transistor_temperature(values):
    """Mean over the mismatch samples at -40 C and 125 C, from signoff's mean +- 3 sigma pair."""
    points = []
    for temp in (-40, 125):
        found = [entry["value"] for entry in values or [] if entry["row"] == "z_error_temperature"
                 and entry["where"].startswith(f"tt temp={temp},")]
        if len(found) == 2:
            points.append((temp, sum(found) / 2, entry_samples(values, temp)))
    return points


def entry_samples(values, temp):
    for entry in values:
        if entry["row"] == "z_error_temperature" and entry["where"].startswith(f"tt temp={temp},"):
            match = re.search(r"of (\d+) samples", entry["where"])
            if match:
                return int(match.group(1))
    return 0


# CSV records

def write_csv(path, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def read_csv(path, fields):
    if not path.exists():
        raise SweepError(f"{path.relative_to(ROOT)} is missing; run `make sweep` first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise SweepError(f"{path.relative_to(ROOT)} has columns {reader.fieldnames}, expected {fields}")
        rows = list(reader)
    for row in rows:
        for key, text in row.items():
            if key in ("sweep", "corner", "status", "params", "fit_flags"):
                continue
            row[key] = float(text) if text != "" else None
    return rows


def read_spot(path=SPOT_RECORD):
    """|Z| at 1 MHz and its error from the spot antenna's make sim, with the run that made them."""
    if not path.exists():
        raise SweepError(f"{path.relative_to(ROOT)} is missing; run {SPOT_COMMAND} first")
    try:
        record = json.loads(path.read_text())
        antenna = measure.Antenna(**record["antenna"])
        figures = record["figures"]
        folder = pathlib.Path(record["folder"])
        spot = {"z_kohm": float(figures["z_1mhz_kohm"]), "error_pct": float(figures["z_error_pct"]),
                "folder": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
                "written": utc(path.stat().st_mtime)}
    except (ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{path.relative_to(ROOT)}: {type(error).__name__}: {error}") from None
    if antenna != SPOT_ANTENNA:
        raise SweepError(f"{path.relative_to(ROOT)} holds antenna {antenna}, not the spot antenna {SPOT_ANTENNA}")
    return spot


def read_records(folder=None):
    folder = folder or BUILD
    state_path = folder / "state.json"
    if not state_path.exists():
        raise SweepError(f"{state_path.relative_to(ROOT)} is missing; run `make sweep` first")
    return {"state": json.loads(state_path.read_text()),
            "band": read_csv(folder / "band.csv", BAND_FIELDS),
            "antenna": read_csv(folder / "antenna.csv", ANTENNA_FIELDS),
            "conditions": read_csv(folder / "conditions.csv", CONDITION_FIELDS),
            "spot": read_spot()}


def model_band(records, corner):
    """The model's band bins of one corner as arrays: MHz, |Z| error and phase error."""
    rows = [row for row in records["band"] if row["corner"] == corner]
    return tuple(np.array([row[key] for row in rows]) for key in ("freq_mhz", "z_error_pct", "phase_error_deg"))


# Plots

def save(figure, path, report=None):
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)
    size = path.stat().st_size
    (report or say)(f"wrote {path.relative_to(ROOT)} ({size / 1e3:.0f} kB)")
    if size > 60e3:
        raise SweepError(f"{path.relative_to(ROOT)} is {size / 1e3:.0f} kB, above 60 kB")


def plot_band(records, values, path):
    """Model |Z| and phase error over the band at each corner, with the transistor band points."""
    band = transistor_band(values)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        rows = [row for row in records["band"] if row["corner"] == corner]
        if rows:
            freq = [row["freq_mhz"] for row in rows]
            top.plot(freq, [row["z_error_pct"] for row in rows], color=COLOURS[corner], label=f"model, {corner}")
            bottom.plot(freq, [row["phase_error_deg"] for row in rows], color=COLOURS[corner])
        if band[corner]:
            top.plot([freq / 1e6 for freq, _ in band[corner]], [error for _, error in band[corner]], "o",
                     color=COLOURS[corner], markerfacecolor="none", label=f"transistors, {corner}")
        phase = value_at(values, "phase_error", corner)
        if phase is not None:
            bottom.plot([1.0], [phase], "o", color=COLOURS[corner], markerfacecolor="none")
    for axis in (top, bottom):
        axis.set_xscale("log")
        axis.grid(True, which="both", alpha=0.3)
    # both axes at least as wide as the band's 3% and 3 deg targets, which are shaded
    for axis in (top, bottom):
        axis.axhspan(-3, 3, color="0.9", zorder=0)
        low, high = axis.get_ylim()
        axis.set_ylim(min(low, -4), max(high, 4))
    top.set_ylabel("|Z| error (%)")
    top.legend(fontsize=7, ncol=2, loc="upper right")
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("frequency (MHz)")
    figure.suptitle("Two-band acquisition after trim and calibration at 27 C and 1.8 V, specification antenna",
                    fontsize=9)
    save(figure, path)


def plot_conditions(records, values, path):
    """Model |Z| error at 1 MHz and worst over the band against temperature and supply, tt process."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    for axis, sweep, key, label in ((left, "temp", "temp_c", "temperature (C), 1.8 V"),
                                    (right, "vdd", "vdd_v", "supply (V), 27 C")):
        rows = [row for row in records["conditions"] if row["sweep"] == sweep and row["z_error_pct"] is not None]
        axis.plot([row[key] for row in rows], [row["z_error_pct"] for row in rows], "-o", markersize=3,
                  label="model, 1 MHz")
        axis.plot([row[key] for row in rows], [row["worst_pct"] for row in rows], "--", label="model, worst 0.1-20 MHz")
        failed = [row[key] for row in records["conditions"] if row["sweep"] == sweep and row["z_error_pct"] is None]
        for point in failed:
            axis.axvline(point, color="red", alpha=0.5)
        axis.set_xlabel(label)
        axis.axhspan(-3, 3, color="0.9", zorder=0)
        axis.grid(True, alpha=0.3)
    points = transistor_temperature(values)
    if points:
        left.plot([temp for temp, _, _ in points], [mean for _, mean, _ in points], "s", color="black",
                  markerfacecolor="none", label=f"transistors, mean of {points[0][2]} samples")
    nominal = value_at(values, "z_error", "tt")
    if nominal is not None:
        left.plot([27], [nominal], "o", color="black", markerfacecolor="none", label="transistors, tt")
        right.plot([1.8], [nominal], "o", color="black", markerfacecolor="none", label="transistors, tt")
    left.set_ylabel("|Z| error (%)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.suptitle("tt process, trimmed at 27 C and 1.8 V, fitted at each point", fontsize=10)
    save(figure, path)


def plot_antenna(records, path):
    """Model |Z| error at 1 MHz and worst over the band against the antenna's parameters, tt."""
    figure, axes = plt.subplots(1, 3, figsize=(8.4, 3.2), sharey=True)
    sweeps = [("c0", "c0_pf", "C0 (pF)"), ("plasma", "plasma_mhz", "plasma frequency (MHz)"),
              ("collision", "collision_ratio", "collision rate / plasma angular frequency")]
    for axis, (sweep, key, label) in zip(axes, sweeps):
        rows = [row for row in records["antenna"] if row["sweep"] == sweep and row["z_error_pct"] is not None]
        axis.plot([row[key] for row in rows], [row["z_error_pct"] for row in rows], "-o", markersize=3,
                  label="model, 1 MHz")
        axis.plot([row[key] for row in rows], [row["worst_pct"] for row in rows], "--", label="model, worst 0.1-20 MHz")
        for row in records["antenna"]:
            if row["sweep"] == sweep and row["z_error_pct"] is None:
                axis.axvline(row[key], color="red", alpha=0.5)
        axis.set_xlabel(label, fontsize=8)
        axis.axhspan(-3, 3, color="0.9", zorder=0)
        axis.grid(True, alpha=0.3)
    spot = [row for row in records["antenna"] if row["sweep"] == "spot" and row["z_error_pct"] is not None]
    if spot:
        axes[1].plot([spot[0]["plasma_mhz"]], [spot[0]["z_error_pct"]], "^", color="tab:purple",
                     label="model, 6 pF, 0.05")
    axes[1].plot([SPOT_ANTENNA.plasma_hz / 1e6], [records["spot"]["error_pct"]], "s", color="black", markerfacecolor="none",
                 label="transistors, 6 pF, 0.05")
    axes[0].set_ylabel("|Z| error (%)")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    figure.suptitle("tt, 27 C, 1.8 V: one parameter moved from 10 pF, 0.617 MHz, 0.17", fontsize=10)
    save(figure, path)


def draw(records, values, names=None):
    """Every sweep figure into doc/, or those named."""
    plots = {"sweep_band.png": lambda path: plot_band(records, values, path),
             "sweep_conditions.png": lambda path: plot_conditions(records, values, path),
             "sweep_antenna.png": lambda path: plot_antenna(records, path)}
    for name, plot in plots.items():
        if names is None or name in names:
            plot(ROOT / "doc" / name)


# Model runs

def signoff_sim(config, corner, at, folder, log):
    """Fit the model's parameters through the model_fit bench; returns the command and its exit code."""
    command = ["signoff", "sim", config, "model_fit", "--corner", corner, "--samples", "0",
               "-j", str(FIT_JOBS), "--out", str(folder.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    say(" ".join(command))
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return " ".join(command), done.returncode


def fit_folder(run, corner, at):
    """The model_fit run folder of one point; signoff names it by the values as it parsed them (temp_-40.0)."""
    base = run / "spec/model_fit"
    if not at:
        return base / corner
    for folder in base.glob(f"{corner}_*"):
        found = dict(re.findall(r"_(temp|vdd)_(-?[0-9.]+)", folder.name[len(corner):]))
        try:
            if found.keys() == at.keys() and all(math.isclose(float(found[key]), at[key]) for key in at):
                return folder
        except ValueError:
            continue
    return base / (corner + "".join(f"_{key}_{value:g}" for key, value in at.items()))


def check_fit(folder, temp, vdd):
    """params.txt of one fit, after its decks and parameters show the point's temperature and supply."""
    from saimp import model

    params = folder / "params.txt"
    if not params.exists():
        log = folder / "command.log"
        tail = " ".join(log.read_text(errors="replace").splitlines()[-4:]) if log.exists() else "no command.log"
        raise SweepError(f"{folder.relative_to(ROOT)} holds no params.txt ({tail})")
    temps = set()
    for log in folder.glob("*.log"):
        temps |= {float(text) for text in re.findall(r"Doing analysis at TEMP = ([-\d.]+)", log.read_text(errors="replace"))}
    if temps != {float(temp)}:
        raise SweepError(f"{folder.relative_to(ROOT)}: its decks ran at {sorted(temps)} C, not {temp} C")
    supplies = {float(text) for deck in folder.glob("*.sp")
                for text in re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", deck.read_text())}
    if supplies != {float(vdd)}:
        raise SweepError(f"{folder.relative_to(ROOT)}: its decks set vdd to {sorted(supplies)}, not {vdd}")
    fitted = model.read_parameters(params)
    if not (math.isclose(fitted.get("temp", math.nan), temp) and math.isclose(fitted.get("vdd", math.nan), vdd)):
        raise SweepError(f"{params.relative_to(ROOT)} names {fitted.get('temp')} C and {fitted.get('vdd')} V, "
                         f"not {temp} C and {vdd} V")
    return params


def corner_conditions(config):
    data = tomllib.loads((ROOT / config).read_text())
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners and "include" in data:
        corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / data["include"]).read_text())["corner"]}
    return corners


def bench_names(config):
    data = tomllib.loads((ROOT / config).read_text())
    names = {bench["name"] for bench in data.get("bench", [])}
    if "include" in data:
        names |= bench_names(data["include"])
    return names


def fits(config, failures, commands):
    """Parameter files by label: the corners, each corner's process at 27 C and 1.8 V for its trim,
    and the temperature and supply points at tt."""
    corners = corner_conditions(config)
    tt = corners["tt"]
    trim_at = {"temp": tt["temp"], "vdd": tt["vdd"]}
    others = [corner for corner in CORNERS if corner != "tt"]
    temps = [temp for temp in TEMPS if temp != tt["temp"]]
    vdds = [vdd for vdd in VDDS if vdd != tt["vdd"]]
    runs = [("corners", CORNERS, [], [(corner, {}, corners[corner]["temp"], corners[corner]["vdd"])
                                      for corner in CORNERS]),
            ("trim", others, [f"temp={tt['temp']:g}", f"vdd={tt['vdd']:g}"],
             [(corner, trim_at, tt["temp"], tt["vdd"]) for corner in others]),
            ("temp", ["tt"], ["temp=" + ",".join(f"{temp:g}" for temp in temps)],
             [("tt", {"temp": temp}, temp, tt["vdd"]) for temp in temps]),
            ("vdd", ["tt"], ["vdd=" + ",".join(f"{vdd:g}" for vdd in vdds)],
             [("tt", {"vdd": vdd}, tt["temp"], vdd) for vdd in vdds])]
    params = {}
    for name, places, at, points in runs:
        folder = BUILD / "fit" / name
        command, status = signoff_sim(config, ",".join(places), at, folder, BUILD / "fit" / f"{name}.log")
        commands.append((command, status))
        for place, settings, temp, vdd in points:
            label = " ".join([place] + [f"{key}={value:g}" for key, value in settings.items()])
            try:
                params[label] = check_fit(fit_folder(folder, place, settings), temp, vdd)
                say(f"fit {label}: {params[label].relative_to(ROOT)}")
            except SweepError as error:
                failures.append(f"fit at {label}: {error}")
                say(f"FAILED: fit at {label}: {error}")
        if status != 0:
            failures.append(f"``{command}`` ended with exit code {status} (log build/sweep/fit/{name}.log)")

    # tt at 27 C and 1.8 V is the tt corner itself
    for label in (f"tt temp={tt['temp']:g}", f"tt vdd={tt['vdd']:g}", f"tt temp={tt['temp']:g} vdd={tt['vdd']:g}"):
        params[label] = params.get("tt")
    return params


def trim_label(corner, config=CONFIG):
    tt = corner_conditions(config)["tt"]
    return f"{corner} temp={tt['temp']:g} vdd={tt['vdd']:g}"


def errors_over_band(z, freqs, antenna):
    truth = antenna.impedance(freqs)
    error = 100.0 * (np.abs(z) / np.abs(truth) - 1.0)
    phase = np.degrees(np.angle(z / truth))
    return error, phase


def summary(z, freqs, antenna, clipped):
    error, phase = errors_over_band(z, freqs, antenna)
    at_1mhz = int(np.argmin(np.abs(freqs - 1e6)))
    worst = int(np.argmax(np.abs(error)))
    worst_phase = int(np.argmax(np.abs(phase)))
    return {"z_kohm": abs(z[at_1mhz]) / 1e3, "z_error_pct": error[at_1mhz], "phase_error_deg": phase[at_1mhz],
            "worst_pct": error[worst], "worst_mhz": freqs[worst] / 1e6, "phase_worst_deg": phase[worst_phase],
            "phase_worst_mhz": freqs[worst_phase] / 1e6, "clipped": float(clipped)}


def read_point(model, binary, params, trimmed, antenna, folder, fit=False):
    """One two-band model acquisition at the trimmed code; Z over the band through the calibration.

    With FIT the plasma is also fitted to the records, and its errors against the antenna are returned.
    """
    # The model has no temperature of its own. Its Rf at each point is fitted there from the kit's
    # res_high_po, so it moves from the trim's Rf by the kit's coefficient, which zf.rf_ratio applies
    # (within 0.02% at tt from -40 to 125 C). The die temperature is therefore the read's fit temperature.
    result, calibration = trimmed
    folder.mkdir(parents=True, exist_ok=True)
    columns = model.two_band_acquisition(binary, params, result.code, antenna, folder)
    freqs = band_freqs()
    z, two_band = model.band_impedance(columns, calibration, freqs, model.temperature(params))
    if z.shape != freqs.shape or not np.all(np.isfinite(z)):
        raise SweepError(f"the model's impedance over the band is not {freqs.size} finite values")
    if not fit:
        return freqs, z, two_band.clipped, {}
    out = (columns["time"], columns["out"])
    fitted = plasma.fit([out] * 4, model.fire_edges(columns, 4), calibration, model.temperature(params),
                        use_wide=not two_band.clipped)
    flags = [text for flag, text in ((fitted.resonance_in_band, "no resonance in the band"),
                                     (fitted.collision_resolved, "collision rate not resolved")) if not flag]
    errors = fitted.percent_errors(antenna)
    figures = {"fit_flags": "; ".join(flags)}
    if not antenna.bare:
        figures |= {"plasma_fit_pct": errors["plasma"], "collision_fit_pct": errors["collision"]}
    return freqs, z, two_band.clipped, figures


def antenna_points():
    base = measure.Antenna()
    points = [("c0", measure.Antenna(c0=c0, plasma_hz=base.plasma_hz, collision_ratio=base.collision_ratio))
              for c0 in C0S]
    points += [("plasma", measure.Antenna(c0=base.c0, plasma_hz=plasma, collision_ratio=base.collision_ratio))
               for plasma in PLASMAS]
    points += [("collision", measure.Antenna(c0=base.c0, plasma_hz=base.plasma_hz, collision_ratio=ratio))
               for ratio in COLLISIONS]
    points.append(("spot", SPOT_ANTENNA))
    points += [(f"family {name}", point) for name, point in family.read(FAMILY).items()]
    return points


def run_model(params, failures, config=CONFIG):
    """Trim each corner's process at 27 C and 1.8 V, then every read; returns the trims and the rows."""
    from saimp import model

    say("building the model")
    binary = model.build(BUILD / "model")
    antenna = measure.Antenna()

    # one trim per process serves every antenna, because the trim reads only the open pads and the reference
    trims = {}
    for corner in CORNERS:
        label = trim_label(corner, config)
        try:
            if params.get(label) is None:
                raise SweepError(f"no fitted parameters for {label}")
            trims[corner] = model.trim_and_calibrate(binary, params[label], antenna, BUILD / "trim" / corner)
            result, calibration = trims[corner]
            say(f"trim of {corner} at 27 C and 1.8 V: code {result.code}, "
                f"reference residual {result.residual_pct:+.3f}%; Zf {1e-3 / calibration.conductance:.3f} kOhm, "
                f"{calibration.capacitance * 1e12:.4f} pF, delay {calibration.delay * 1e9:+.4f} ns")
        except Exception as error:  # a failed trim fails every read of its process, and the run
            failures.append(f"model trim of {corner}: {type(error).__name__}: {error}")
            say(f"FAILED: trim of {corner}: {error}")

    jobs = [("band", corner, corner, antenna, params.get(corner), BUILD / "read/band" / corner) for corner in CORNERS]
    jobs += [("antenna", sweep, "tt", point, params.get("tt"), BUILD / "read/antenna" / f"{sweep}_{index:02d}")
             for index, (sweep, point) in enumerate(antenna_points())]
    jobs += [("conditions", label, "tt", antenna, params.get(label), BUILD / "read/conditions" / label.replace(" ", "_"))
             for label in [f"tt temp={temp:g}" for temp in TEMPS] + [f"tt vdd={vdd:g}" for vdd in VDDS]]

    def work(job):
        kind, label, process, point, param_path, folder = job
        if param_path is None:
            raise SweepError(f"no fitted parameters for {label}")
        if process not in trims:
            raise SweepError(f"the trim of {process} failed")
        return read_point(model, binary, param_path, trims[process], point, folder, fit=label.startswith("family"))

    band, antennas, conditions = [], [], []
    tt = corner_conditions(config)["tt"]
    blank = {key: "" for key in SUMMARY_FIELDS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = [(job, pool.submit(work, job)) for job in jobs]
        for (kind, label, process, point, _, _), result in results:
            code = trims[process][0].code if process in trims else ""
            where = f"{kind} {label}"
            if kind == "antenna":
                where += (f" (C0 {point.c0 * 1e12:g} pF, plasma {point.plasma_hz / 1e6:g} MHz, "
                          f"collision {point.collision_ratio:g})")
            try:
                freqs, z, clipped, fit_figures = result.result()
                figures, status = {**summary(z, freqs, point, clipped), **fit_figures}, "ok"
                say(f"{where}: |Z| error at 1 MHz {figures['z_error_pct']:+.3f}%, "
                    f"worst {figures['worst_pct']:+.3f}% at {figures['worst_mhz']:.2f} MHz, worst phase "
                    f"{figures['phase_worst_deg']:+.2f} deg at {figures['phase_worst_mhz']:.2f} MHz"
                    + (", wide records clipped" if clipped else ""))
            except Exception as error:  # every failed point is recorded, and the run fails at its end
                text = " ".join(f"{type(error).__name__}: {error}".split())[:400]
                failures.append(f"model read, {where}: {text}")
                say(f"FAILED: {where}: {text}")
                figures, status = blank, "failed"
            if kind == "band":
                if status == "ok":
                    error, phase = errors_over_band(z, freqs, point)
                    band += [{"corner": label, "freq_mhz": f / 1e6, "z_error_pct": e, "phase_error_deg": p}
                             for f, e, p in zip(freqs, error, phase)]
                conditions.append({"sweep": "corner", "temp_c": "", "vdd_v": "", "params": label,
                                   "code": code, **figures, "status": status})
            elif kind == "antenna":
                antennas.append({"sweep": label, "c0_pf": point.c0 * 1e12, "plasma_mhz": point.plasma_hz / 1e6,
                                 "collision_ratio": point.collision_ratio, "code": code,
                                 **{key: "" for key in FIT_FIELDS}, **figures, "status": status})
            else:
                key, value = label.split()[1].split("=")
                conditions.append({"sweep": key,
                                   "temp_c": float(value) if key == "temp" else tt["temp"],
                                   "vdd_v": float(value) if key == "vdd" else tt["vdd"],
                                   "params": label, "code": code, **figures, "status": status})
    return trims, band, antennas, conditions


# Record

def git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True).stdout.strip()


def source_state():
    return {"head": git("rev-parse", "--short", "HEAD"), "subject": git("log", "-1", "--format=%s"),
            "changed": git("status", "--short", "--", "model", "saimp", "benches", "rtl", "cells", "signoff").splitlines()}


def utc(timestamp):
    return datetime.datetime.fromtimestamp(timestamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None


def escape(text):
    return str(text).replace("|", "\\|")


def paragraph(text):
    return textwrap.fill(escape(text), width=100, break_long_words=False, break_on_hyphens=False)


def grid(headers, rows):
    """A simple reStructuredText table."""
    cells = [[escape(text) for text in row] for row in [headers] + rows]
    headers, rows = cells[0], cells[1:]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(headers), rule] + [line(row) for row in rows] + [rule])


def number(value, style, empty="failed"):
    return empty if value is None else format(value, style)


def fitted(state, label, name):
    """One fitted parameter of a point, or None."""
    from saimp import model

    path = state.get("params", {}).get(label)
    if not path or not (ROOT / path).exists():
        return None
    return model.read_parameters(ROOT / path).get(name)


def bullet_list(items):
    return "\n".join(textwrap.fill(escape(item), width=100, initial_indent="- ", subsequent_indent="  ",
                                   break_long_words=False, break_on_hyphens=False) for item in items)


def worst_text(value, where, style):
    return "failed" if value is None else f"{value:{style}} at {where:.2f} MHz"


def corner_tables(records):
    """The model's worst over the band and its figures at the named frequencies, by corner."""
    worst_rows, spot_rows = [], {mhz: [f"{mhz:g}"] for mhz in SPOT_MHZ}
    for corner in CORNERS:
        freq, error, phase = model_band(records, corner)
        if not freq.size:
            worst_rows.append([corner, "failed", "failed"])
            for mhz in SPOT_MHZ:
                spot_rows[mhz] += ["failed", "failed"]
            continue
        worst, worst_phase = int(np.argmax(np.abs(error))), int(np.argmax(np.abs(phase)))
        worst_rows.append([corner, worst_text(error[worst], freq[worst], "+.2f"),
                           worst_text(phase[worst_phase], freq[worst_phase], "+.2f")])
        for mhz in SPOT_MHZ:
            index = int(np.argmin(np.abs(freq - mhz)))
            spot_rows[mhz] += [f"{error[index]:+.2f}", f"{phase[index]:+.2f}"]
    headers = ["MHz"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("|Z| (%)", "phase (deg)")]
    return (grid(["Corner", "Worst |Z| error (%)", "Worst phase error (deg)"], worst_rows),
            grid(headers, list(spot_rows.values())))


def transistor_table(values):
    band = transistor_band(values)
    rows = []
    for corner in CORNERS:
        points = dict(band[corner])
        rows.append([corner, *(number(points.get(freq), "+.2f", "none") for freq, _ in BAND_ROWS),
                     number(value_at(values, PHASE_WORST_ROW, corner), "+.2f", "none")])
    return grid(["Corner", *(f"{freq / 1e6:g}" for freq, _ in BAND_ROWS), "Phase worst (deg)"], rows)


def rf_check(state):
    """Rf fitted at each temperature at tt, against the kit's coefficient that the divide applies."""
    from saimp import zf

    base = fitted(state, "tt", "rf_ohm")
    rows = []
    for temp in TEMPS:
        rf = fitted(state, f"tt temp={temp:g}", "rf_ohm")
        if rf is None or base is None:
            rows.append([f"{temp:g}", "failed", "failed", f"{zf.rf_ratio(temp):.4f}", "failed"])
            continue
        ratio = base / rf
        rows.append([f"{temp:g}", f"{rf / 1e3:.3f}", f"{ratio:.4f}", f"{zf.rf_ratio(temp):.4f}",
                     f"{100 * (ratio / zf.rf_ratio(temp) - 1):+.3f}"])
    return grid(["Temperature (C)", "Fitted Rf (kOhm)", "Rf(27 C) / Rf(T)", "zf.rf_ratio", "Difference (%)"], rows)


def write_document(records, values, output):
    state = records["state"]
    conditions = records["conditions"]
    antennas = records["antenna"]

    trim_rows = []
    for corner in CORNERS:
        found = state["trims"].get(corner)
        channel = value_at(values, "trim_code", corner)
        residual = value_at(values, "ref_residual", corner)
        rf_trim, rf_read = fitted(state, trim_label(corner), "rf_ohm"), fitted(state, corner, "rf_ohm")
        trim_rows.append([corner, str(found["code"]) if found else "failed",
                          f"{found['residual_pct']:+.3f}" if found else "failed",
                          number(channel, ".0f", "none"), number(residual, "+.3f", "none"),
                          number(rf_trim and rf_trim / 1e3, ".1f", "none"), number(rf_read and rf_read / 1e3, ".1f", "none"),
                          f"{found['rf_ohm'] / 1e3:.1f}" if found else "failed",
                          f"{found['delay_s'] * 1e9:+.3f}" if found else "failed"])
    trim_table = grid(["Corner", "Model code", "Model residual (%)", "Channel code", "Channel residual (%)",
                       "Rf at trim (kOhm)", "Rf at corner (kOhm)", "Calibrated Rf (kOhm)", "Delay (ns)"], trim_rows)

    worst_table, spot_table = corner_tables(records)
    if values is None:
        channel_text = paragraph(
            f"No signoff run of {CONFIG} was found (build/signoff/saimp/spec/values.csv is missing), so "
            "this document holds no transistor figure beside the model's, and the figures show the model alone.")
    else:
        channel_text = paragraph(
            "The channel's band rows from the same signoff run (|Z| error in percent at each frequency in MHz, "
            "and its worst phase error over the band) are below, and the circles in the figure are the same "
            "|Z| figures and the phase at 1 MHz. The channel reads its band from the two-band acquisition "
            "through the same calibration.") + "\n\n" + transistor_table(values)

    def worst_cells(row):
        if row["worst_pct"] is None:
            return ["failed", "failed"]
        return [worst_text(row["worst_pct"], row["worst_mhz"], "+.2f"),
                worst_text(row["phase_worst_deg"], row["phase_worst_mhz"], "+.2f")]

    condition_rows = [[f"{row['temp_c']:g}", f"{row['vdd_v']:g}", number(row["z_error_pct"], "+.3f"),
                       number(row["phase_error_deg"], "+.2f"), *worst_cells(row)]
                      for row in conditions if row["sweep"] in ("temp", "vdd")]
    condition_table = grid(["Temperature (C)", "Supply (V)", "1 MHz (%)", "Phase (deg)", "Worst (%)",
                            "Worst phase (deg)"], condition_rows)

    antenna_rows = [[row["sweep"], f"{row['c0_pf']:g}", f"{row['plasma_mhz']:g}", f"{row['collision_ratio']:g}",
                     number(row["z_kohm"], ".3f"), number(row["z_error_pct"], "+.3f"),
                     number(row["phase_error_deg"], "+.2f"), *worst_cells(row)]
                    for row in antennas if not row["sweep"].startswith("family")]
    family_rows = [[row["sweep"].split()[1], *worst_cells(row),
                    number(row["plasma_fit_pct"], "+.3f", "none"), number(row["collision_fit_pct"], "+.2f", "none"),
                    row["fit_flags"] or ("" if row["status"] == "ok" else "failed")]
                   for row in antennas if row["sweep"].startswith("family")]
    family_table = grid(["Antenna", "Worst (%)", "Worst phase (deg)", "Plasma fit (%)", "Collision fit (%)",
                         "Flags"], family_rows)
    antenna_table = grid(["Sweep", "C0 (pF)", "Plasma (MHz)", "Collision", "|Z| at 1 MHz (kOhm)", "1 MHz (%)",
                          "Phase (deg)", "Worst (%)", "Worst phase (deg)"], antenna_rows)
    clipped = [row["sweep"] + f" {row['plasma_mhz']:g} MHz" for row in antennas if row["clipped"]]
    clipped_text = ("" if not clipped else " The wide records left the subtractor's range at "
                    + ", ".join(clipped) + ", so those points take every bin from the narrow band.")

    spot = next((row for row in antennas if row["sweep"] == "spot"), None)
    spot_text = (f"The model reads {spot['z_kohm']:.2f} kOhm and {spot['z_error_pct']:+.2f}% for the same "
                 "antenna." if spot and spot["z_error_pct"] is not None
                 else "The model's read of the same antenna failed.")
    temperature = " ".join(
        f"At {temp} C the transistor channel's mean over {samples} mismatch samples is {mean:+.3f}%."
        for temp, mean, samples in transistor_temperature(values))

    lowest = min(COLLISIONS)
    ring = 2.0 / (lowest * 2 * math.pi * measure.Antenna().plasma_hz)
    ring_text = (f"At a collision rate of {lowest:g} the antenna's ring decays with a time constant of "
                 f"{ring * 1e6:.0f} us, longer than the {measure.RECORD_SECONDS * 1e6:g} us record, so the "
                 "truncated record is the likely cause of the error near resonance (no run isolates it). At the "
                 f"specification's 0.17 it is {2.0 / (0.17 * 2 * math.pi * measure.Antenna().plasma_hz) * 1e6:.1f} us.")

    failures = state["failures"]
    verdict = ("Every fit, trim and read of the sweep ran." if not failures else
               "These points failed, so ``make sweep`` ended with a non-zero exit code:\n\n"
               + bullet_list(failures))
    commands = bullet_list(f"{command} (exit code {status})" for command, status in state["commands"])
    changed = (f"with uncommitted changes in {', '.join(line.split()[-1] for line in state['changed'])}"
               if state["changed"] else "with no uncommitted changes to the model, cells, benches or RTL")
    source = (f"The channel's figures are read from build/signoff/saimp/spec/values.csv, written by signoff run "
              f"{CONFIG} (finished {state['values_time']})." if state.get("values_time") else
              f"No signoff run of {CONFIG} was found, so no channel figure is quoted.")

    text = f""".. Generated by ``make sweep`` (python3 doc/sweep.py); do not edit.

Model sweeps
============

{paragraph("These sweeps run the real-number model of saimp_afe (model/saimp_afe_model.sv) with the "
           "controller's RTL in Verilator, over ranges that would take the transistor channel days. Each "
           "point is a whole two-band acquisition, a narrow acquisition and then a wide one at the V0 that "
           "the host sets from the narrow records, divided as the channel bench divides it: bins below 1 MHz come from the wide band unless a wide record leaves the subtractor's range. "
           "The model's parameters are fitted to the transistors at each point by the model_fit bench.")}

{paragraph("Each process is trimmed as the chip is, at 27 C and 1.8 V on its own process and passives, with "
           "the parameters fitted there. Zf, its delay and the open pads are then calibrated at the kept code "
           "from the trim's 1 MHz reads and a read of the 0.2 and 10 MHz tones together. Every point is read "
           "with the parameters fitted at its own corner, temperature or supply, and the calibration's Rf is "
           "carried to that temperature by the kit's coefficient, which stands for the die temperature that "
           "the host gives. Worst values are taken over every 50 kHz bin from 0.1 to 20 MHz.")}

{trim_table}

{paragraph("The trim reads only the open pads and the board reference, so one trim of each process serves "
           "every antenna." + (" The channel's codes are those of the last run of signoff run signoff/saimp.toml."
                               if values is not None else ""))}

Band at the corners
-------------------

.. image:: sweep_band.png

{worst_table}

{paragraph("The model's |Z| and phase errors at four frequencies are:")}

{spot_table}

{channel_text}

Temperature and supply
----------------------

.. image:: sweep_conditions.png

{condition_table}

{paragraph("The sweep fits every point with ``signoff sim CONFIG model_fit --corner tt --at temp=T`` (or "
           "vdd=V). The --at setting reaches the command bench: for every point the sweep checks that the "
           "fit's ngspice logs report the point's temperature, that its decks set the point's supply, and "
           "that its params.txt names both. " + temperature)}

{paragraph("The model's Rf at each temperature is the one fitted there from the kit's res_high_po, so its "
           "drift from the trim follows the kit's coefficient, which zf.rf_ratio applies from the die "
           "temperature. The fits at tt compare as follows:")}

{rf_check(state)}

Antenna
-------

.. image:: sweep_antenna.png

{antenna_table}

{paragraph(f"One parameter at a time is moved from the specification's antenna (10 pF, 0.617 MHz, 0.17). "
           "With a plasma, each antenna's worst error sits at or next to its own resonance. " + ring_text
           + clipped_text)}

Family of antennas
------------------

{paragraph("The project's family of antennas (tests/cases/antennas.csv) read by the model at tt, each with "
           "one polarity of the pulse, and its plasma fitted to the records as windowed (saimp/plasma.py). "
           "The model is linear, so it shows the method's own accuracy; doc/antennas.rst gives the "
           "transistor channel at the three corners, read with opposed pulses.")}

{family_table}

{paragraph(f"The transistor run of ``{SPOT_COMMAND}`` (record {records['spot']['folder']}, written "
           f"{records['spot']['written']}) read |Z| of {records['spot']['z_kohm']:.2f} kOhm at 1 MHz, "
           f"{records['spot']['error_pct']:+.2f}% against its own antenna model. {spot_text}")}

Failures
--------

{verdict}

How it was made
---------------

{paragraph(f"``make sweep`` ran ``python3 doc/sweep.py --config {state['config']}`` from {state['started']} "
           f"on commit {state['head']} ({state['subject']}), {changed}. It took {state['wall_minutes']:.1f} "
           f"min of wall time with at most {JOBS} model runs or one fit (three AC decks) at once. The fits ran as:")}

{commands}

{paragraph(source + " The records are in build/sweep (band.csv, antenna.csv, conditions.csv and "
           "state.json), and every figure above is drawn from them.")}
"""
    output.write_text(text)
    say(f"wrote {output.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="configuration holding the model_fit bench")
    parser.add_argument("--draw-only", action="store_true", help="redraw the figures and the document from build/sweep")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        values = read_values()
        if args.draw_only:
            records = read_records()
            draw(records, values)
            write_document(records, values, ROOT / "doc/sweep.rst")
            sys.exit(1 if records["state"]["failures"] else 0)

        if "model_fit" not in bench_names(args.config):
            raise SweepError(f"{args.config} has no [[bench]] named model_fit")
        BUILD.mkdir(parents=True, exist_ok=True)
        for stale in ("state.json", "band.csv", "antenna.csv", "conditions.csv"):
            (BUILD / stale).unlink(missing_ok=True)
        values_path = LAST_RUN / "spec/values.csv"
        state = {"config": args.config, "started": utc(time.time()), **source_state(),
                 "values_digest": digest(values_path),
                 "values_time": utc(values_path.stat().st_mtime) if values_path.exists() else None}
        failures, commands = [], []

        # fit, trim and read
        params = fits(args.config, failures, commands)
        try:
            trims, band, antennas, conditions = run_model(params, failures, args.config)
            state["trims"] = {corner: {"code": result.code, "residual_pct": result.residual_pct,
                                       "rf_ohm": 1.0 / calibration.conductance, "cf_f": calibration.capacitance,
                                       "delay_s": calibration.delay, "skew_s": calibration.skew}
                              for corner, (result, calibration) in trims.items()}
        except Exception as error:  # a model that cannot build leaves every point failed
            failures.append(f"model build: {type(error).__name__}: {error}")
            say(f"FAILED: model build: {error}")
            band, antennas, conditions = [], [], []
            state["trims"] = {}

        # records, figures and document
        write_csv(BUILD / "band.csv", BAND_FIELDS, band)
        write_csv(BUILD / "antenna.csv", ANTENNA_FIELDS, antennas)
        write_csv(BUILD / "conditions.csv", CONDITION_FIELDS, conditions)
        state |= {"failures": failures, "commands": commands, "wall_minutes": (time.monotonic() - started) / 60,
                  "params": {label: str(path.relative_to(ROOT)) for label, path in params.items() if path}}
        (BUILD / "state.json").write_text(json.dumps(state, indent=1) + "\n")
        records = read_records()
        draw(records, values)
        write_document(records, values, ROOT / "doc/sweep.rst")
    except SweepError as error:
        print(f"sweep: ERROR: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
    if failures:
        say(f"{len(failures)} points failed; doc/sweep.rst lists them")
        sys.exit(1)
    say(f"done in {(time.monotonic() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
