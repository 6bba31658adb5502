"""saimp_afe behavioural model: parameters, build and reads"""

import math
import pathlib
import re
import subprocess

import numpy as np

from saimp import measure, trim as trim_search, zf
from saimp.acquisition import (  # noqa: F401
    BOARD_CAP, CALIBRATION_TONES, CLOCK_DELAY, CLOCK_PERIOD, EDGE, GUARD_CYCLES, PULSE_DELAY, PULSE_TAU, PULSE_V0,
    RECORD_CYCLES, REFERENCE_CAP, RESET_RELEASE, SINE_AMPLITUDE, SINE_PERIODS, SINE_ZERO_RELEASE, START_AT,
    SYNC_CYCLES, TONE_AMPLITUDE, TONE_SETTLE, TONE_WINDOW, TRIM_LOAD_AT, WAIT_CYCLES, WIDE_DELAY, WIDE_TAU, WIDE_V0,
    fire_times, reference_admittance, sine_settle, wide_v0_from_narrow)

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/saimp_model_tb.sv", ROOT / "model/saimp_afe_model.sv", ROOT / "rtl/saimp_ctrl.sv"]
TOP = "saimp_model_tb"

LOADS = {"open": 0, "ref": 1, "antenna": 2}
COLUMNS = ["time", "out", "fire", "sel", "zero", "busy", "vout", "ant", "wide"]
LOGIC_COLUMNS = ("fire", "sel", "zero", "busy", "wide")


class ModelError(RuntimeError):
    """A model build or run that failed."""


def read_parameters(path):
    """Name and value of every line; '*' and '#' start comments."""
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", "#")):
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected a name and a value, found {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {words[1]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in params:
            raise ValueError(f"{path}:{number}: {words[0]} is given twice")
        params[words[0]] = value
    return params


def write_parameters(path, params, header_lines):
    lines = [f"* {line}" for line in header_lines]
    for name, value in params.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value} can't be written")
        lines.append(f"{name} {value:.10g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def build(folder):
    """Verilator binary of the testbench, the model and the controller, once for each folder."""
    folder = pathlib.Path(folder).resolve()
    binary = folder / "obj" / f"V{TOP}"
    if binary.exists() and all(binary.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--top-module", TOP, "-Mdir", str(folder / "obj"),
               "--build-jobs", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]
    command += [str(source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise ModelError(f"verilator failed (exit {done.returncode}):\n{tail}")
    return binary


def load_arguments(load, antenna):
    if load not in LOADS:
        raise ModelError(f"unknown load {load}")
    arguments = [f"+load={LOADS[load]}"]
    if load == "antenna":
        inductance = 0.0 if antenna.bare else antenna.inductance
        resistance = 0.0 if antenna.bare else antenna.resistance
        arguments += [f"+c0={antenna.c0:.10e}", f"+inductance={inductance:.10e}", f"+resistance={resistance:.10e}"]
    return arguments


def run(binary, params_path, record, arguments):
    """One run of the testbench; returns its record as numpy columns."""
    record = pathlib.Path(record).resolve()
    command = [str(binary), f"+params={pathlib.Path(params_path).resolve()}", f"+record={record}",
               f"+clock_period_ns={CLOCK_PERIOD * 1e9:g}", f"+clock_delay_ns={CLOCK_DELAY * 1e9:g}",
               f"+reset_ns={RESET_RELEASE * 1e9:g}", f"+trim_load_ns={TRIM_LOAD_AT * 1e9:g}",
               f"+start_ns={START_AT * 1e9:g}", f"+pulse_delay_ns={PULSE_DELAY * 1e9:g}",
               f"+tau_ns={PULSE_TAU * 1e9:g}", f"+wide_tau_ns={WIDE_TAU * 1e9:g}",
               f"+wide_delay_ns={WIDE_DELAY * 1e9:g}", f"+zero_release_ns={SINE_ZERO_RELEASE * 1e9:g}", *arguments]
    done = subprocess.run(command, capture_output=True, text=True, cwd=record.parent)
    record.with_suffix(".log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise ModelError(f"model run {record.name} failed (exit {done.returncode}):\n{tail}")
    params = read_parameters(params_path)
    if "vdd" not in params:
        raise ModelError(f"{params_path} gives no vdd, which scales the logic columns")
    return read_record(record, params["vdd"])


def read_record(path, vdd=1.8):
    """The testbench's record, with the logic columns in volts."""
    try:
        data = np.loadtxt(path, comments="#")
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise ModelError(f"{path}: shape {data.shape}, expected {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    columns = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    for name in LOGIC_COLUMNS:
        columns[name] = columns[name] * vdd
    measure.check_record(columns["time"], columns["out"], str(path))
    return columns


def sine_read(binary, params_path, load, code, antenna, folder, freq=1e6):
    """Admittance read at one tone with the select held in each pass."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settle = sine_settle(load)
    stop = (settle + SINE_PERIODS / freq) * 1e9
    results = {}
    for sel in (0, 1):
        record = folder / f"model_read_{load}_{code:02d}_sel{sel}.txt"
        columns = run(binary, params_path, record,
                      ["+mode=sine", f"+sel={sel}", f"+code={code}", f"+freq={freq:.10e}",
                       f"+amplitude={SINE_AMPLITUDE:.10e}", f"+stop_ns={stop:.6f}",
                       *load_arguments(load, antenna)])
        results[sel] = measure.tone(columns["time"], columns["out"], freq, settle, SINE_PERIODS)
    z = measure.zf_nominal(freq) * results[1] / results[0]
    return complex(1.0 / z)


def tone_ratios(binary, params_path, load, code, antenna, folder, freqs=CALIBRATION_TONES):
    """Ratio B/A at several tones read together, with the select held in each pass."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = (TONE_SETTLE + TONE_WINDOW) * 1e9
    spectra = {}
    for sel in (0, 1):
        record = folder / f"model_tones_{load}_{code:02d}_sel{sel}.txt"
        columns = run(binary, params_path, record,
                      ["+mode=tones", f"+sel={sel}", f"+code={code}", f"+amplitude={TONE_AMPLITUDE:.10e}",
                       *(f"+tone{index}={freq:.10e}" for index, freq in enumerate(freqs)), f"+stop_ns={stop:.6f}",
                       *load_arguments(load, antenna)])
        spectra[sel] = zf.tones(columns["time"], columns["out"], freqs, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
    return {freq: spectra[1][freq] / spectra[0][freq] for freq in freqs}


def trim(binary, params_path, antenna, folder):
    """Production trim in the model, by the same search as the chip's."""
    done = {}

    def read(load, code):
        if (load, code) not in done:
            done[load, code] = sine_read(binary, params_path, load, code, antenna, folder)
        return done[load, code]

    return trim_search.search(read, complex(reference_admittance(1e6)))


def temperature(params_path):
    """The temperature at which a parameter file was fitted."""
    params = read_parameters(params_path)
    if "temp" not in params:
        raise ModelError(f"{params_path} gives no temp")
    return params["temp"]


def calibrate(binary, params_path, result, antenna, folder):
    """Zf, its delay and the open pads at the trim's kept code, as the channel calibrates them.

    The trim's own 1 MHz reads at that code are reused, and the extra tones are read beside them.
    """
    extra = {load: tone_ratios(binary, params_path, load, result.code, antenna, folder) for load in ("open", "ref")}
    try:
        return zf.calibrate_from_reads(result.kept_reads(), extra, reference_admittance,
                                       trim_temp=temperature(params_path))
    except zf.ZfError as error:
        raise ModelError(f"feedback calibration: {error}") from None


def trim_and_calibrate(binary, params_path, antenna, folder):
    """The production trim, then the feedback calibration at its kept code."""
    result = trim(binary, params_path, antenna, folder)
    return result, calibrate(binary, params_path, result, antenna, folder)


def acquisition(binary, params_path, code, antenna, folder, v0=PULSE_V0, wide=False, v0_wide=WIDE_V0):
    """One two-pass acquisition with the controller acting, MODE high and the wide pulse at both FIREs if wide."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = (fire_times()[1] + RECORD_CYCLES * CLOCK_PERIOD + 1e-6) * 1e9
    if wide:
        name, arguments = f"model_wide_{code:02d}.txt", ["+mode=wide", f"+wide_v0={v0_wide:.10e}"]
    else:
        name, arguments = f"model_acq_{code:02d}.txt", ["+mode=acquisition"]
    columns = run(binary, params_path, folder / name,
                  [*arguments, f"+code={code}", f"+v0={v0:.10e}", f"+stop_ns={stop:.3f}",
                   *load_arguments("antenna", antenna)])

    # WIDE at both FIREs as MODE was at START
    high = 0.5 * np.max(columns["fire"])
    for index, edge in enumerate(fire_edges(columns)):
        level = columns["wide"][np.searchsorted(columns["time"], edge)] > high
        if level != wide:
            raise ModelError(f"WIDE is {'high' if level else 'low'} at FIRE {index + 1} of {name}")
    return columns


def two_band_acquisition(binary, params_path, code, antenna, folder, v0=PULSE_V0, v0_wide=None):
    """A narrow acquisition, then a wide one at the V0 that the host sets from the narrow records.

    The wide run's record is placed after the narrow one's on one time axis, as the host's second START
    follows the first, so the record holds four FIREs: narrow A and B, then wide A and B. A given
    v0_wide replaces the host's setting.
    """
    narrow = acquisition(binary, params_path, code, antenna, folder, v0)

    # host's wide V0 from the narrow records
    if v0_wide is None:
        out = (narrow["time"], narrow["out"])
        try:
            v0_wide, _ = wide_v0_from_narrow(out, out, *fire_edges(narrow))
        except measure.RecordError as error:
            raise ModelError(f"wide V0 from the narrow records: {error}") from None
    wide = acquisition(binary, params_path, code, antenna, folder, v0, wide=True, v0_wide=v0_wide)

    # wide record after the narrow one, one step on
    shift = narrow["time"][-1] + (narrow["time"][-1] - narrow["time"][-2]) - wide["time"][0]
    joined = {name: np.concatenate([narrow[name], wide[name]]) for name in COLUMNS}
    joined["time"] = np.concatenate([narrow["time"], wide["time"] + shift])
    return joined


def fire_edges(columns, count=2):
    """Rising FIRE edges in a record, by linear interpolation at half swing."""
    time, fire = columns["time"], columns["fire"]
    level = 0.5 * (np.max(fire) + np.min(fire))
    above = fire > level
    edges = []
    for index in np.nonzero(above[1:] & ~above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], fire[index], fire[index + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    if len(edges) != count:
        raise ModelError(f"FIRE rose {len(edges)} times in the record, expected {count}")
    return tuple(edges)


def impedance(columns, y_open, freqs, fire=None):
    """Antenna impedance at each frequency from an acquisition record.

    The divide, the open subtraction (its susceptance scaled with frequency) and the removal of the
    board capacitor are those of the channel bench. FIRE's edges are taken from the record unless given.
    """
    fire_a, fire_b = fire if fire is not None else fire_edges(columns)
    out = (columns["time"], columns["out"])
    freq, z = measure.divide(out, out, fire_a, fire_b)
    result = []
    for target in np.atleast_1d(np.asarray(freqs, dtype=float)):
        z_read = measure.at_frequency(freq, z, target)
        y_scaled = complex(y_open.real, y_open.imag * target / 1e6)
        z_board = 1.0 / (2j * np.pi * target * BOARD_CAP)
        result.append(measure.subtract_open(z_read, y_scaled) - z_board)
    return np.array(result)


def band_impedance(columns, calibration, freqs, die_temp, fire=None):
    """Antenna impedance at each frequency from two_band_acquisition's record, with Zf taken at the die temperature.

    Returns the impedances and the divide's TwoBand, which says whether a wide record left the
    subtractor's range. FIRE's edges are taken from the record unless given.
    """
    out = (columns["time"], columns["out"])
    fires = fire if fire is not None else fire_edges(columns, 4)
    two_band = measure.divide_two_band([out] * 4, fires)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    divided = np.array([measure.at_frequency(two_band.freq, two_band.z, target) for target in freqs])
    try:
        z = zf.antenna_impedance(calibration, freqs, divided, die_temp)
    except zf.ZfError as error:
        raise ModelError(f"band: {error}") from None
    return z, two_band
