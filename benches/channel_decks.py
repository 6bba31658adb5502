"""Channel decks: trim reads and the acquisition"""

import atexit
import cmath
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

from saimp import measure, trim, zf
from saimp.acquisition import (  # noqa: F401
    BOARD_CAP, CALIBRATION_TONES, CLOCK_DELAY, CLOCK_PERIOD, EDGE, GUARD_CYCLES, PULSE_DELAY, PULSE_TAU, PULSE_V0,
    RECORD_CYCLES, REFERENCE_CAP, RESET_RELEASE, SINE_AMPLITUDE, SINE_MAX_STEP, SINE_PERIODS, SINE_ZERO_RELEASE,
    START_AT, SYNC_CYCLES, TONE_AMPLITUDE, TONE_SETTLE, TONE_WINDOW, TRIM_LOAD_AT, WAIT_CYCLES, WIDE_DELAY, WIDE_TAU,
    WIDE_V0, ZERO_CYCLES, fire_times, reference_admittance, sine_settle)

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARENTS = ["cells/saimp_subtractor.spice", "cells/saimp_afe.spice"]

# With the co-simulated clock the clock's edges set the time step. Played back, the maximum step
# does: 20 ns reads |Z| at 1 MHz within 0.006% and 0.016 deg of 2.5 ns at tt (5 ns within 0.020%
# and 0.037 deg), and 10 and 20 MHz within 0.001%, in a third of the time of 5 ns.
ACQUISITION_MAX_STEP = "5n"
PLAYED_BACK_MAX_STEP = "20n"

# Every PWL point is a breakpoint. Points 5 ns apart across the wide pulse read the wide band within
# 0.004% and 0.011 deg of 1 ns points at tt (a 2 MHz plasma), in 40% of the time.
WIDE_PWL_STEP = 5e-9

FIRE_TOLERANCE = 1e-9
BRIDGE_EDGE = 100e-12
WINDOW_SHIFT = 20e-9
PAD_CAP = 2e-12
ADC_CAP = 5e-12
LEAK_RESISTANCE = 1e12

TONE_STEP = "2n"

# digital pins driven through kit buffers, in the order of the controller's outputs
BUFFERED = ["sel", "trim4", "trim3", "trim2", "trim1", "trim0", "fire", "busy", "zero", "wide"]

TRIM_PINS = [f"trim{bit}" for bit in range(5)]

# nodes whose excursion during the pulse is judged
SIGNAL_NODES = ["vin", "ant", "xafe.vout", "xafe.sp", "xafe.sn", "xafe.sub_out", "out"]

# columns of an acquisition's record
ACQUISITION_COLUMNS = ["out", "fire", "sel", "zero", "busy", "wide", *TRIM_PINS, *SIGNAL_NODES]


def record_cpu_time():
    """Write the bench's CPU time, its own and its simulators', into its run folder when it exits.

    The corner runs simulate several decks at once, so their wall time is no measure of their cost.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return

    def write():
        seconds = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                      for field in ("ru_utime", "ru_stime"))
        pathlib.Path(folder, "cpu_seconds.txt").write_text(f"{seconds:.1f}\n")

    atexit.register(write)


class ChannelError(RuntimeError):
    """A simulation or measurement of the channel that failed."""


@dataclasses.dataclass(frozen=True)
class Conditions:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    temp: float


def kit_buffer(folder):
    """Copy the kit's buf_2 beside the decks, because the whole library is slow to parse."""
    target = folder / "sky130_fd_sc_hd__buf_2.spice"
    if not target.exists():
        text = KIT_CELLS.read_text()
        found = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text)
        if not found:
            raise ChannelError(f"no sky130_fd_sc_hd__buf_2 in {KIT_CELLS}")
        target.write_text(f"* copied at run time from {KIT_CELLS}\n{found[0]}\n")
    return target


def header_at(conditions, vdd, temp):
    """The corner's header with its supply and temperature replaced, keeping its mismatch seed."""
    text = conditions.header.read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise ChannelError(f"header {conditions.header} has {temps} .temp and {vdds} vdd lines, expected one each")
    return text


SUPPLY_LINES = ["* supply and bench levels",
                "VDD vdd 0 {vdd}",
                "VCMS vcm_src 0 {vdd/2}",
                "RCM vcm_src vcm 50",
                "VREFS vref_src 0 0.5",
                "RREF vref_src vref 50"]


def includes(conditions, vdd, temp):
    """The corner's header at this supply and temperature, its netlist and the parent subcircuits."""
    return [header_at(conditions, vdd, temp),
            f".include {conditions.netlist}",
            *(f".include {ROOT / parent}" for parent in PARENTS)]


def antenna_lines(antenna, node="ant"):
    """The board capacitor from NODE, then the antenna to ground."""
    lines = [f"CBOARD {node} antx {BOARD_CAP}",
             f"C0ANT antx 0 {antenna.c0}"]
    if antenna.bare:
        # a bare capacitor leaves antx with no DC path, so the operating point would be singular
        lines += [f"RLEAK antx 0 {LEAK_RESISTANCE:g}"]
    else:
        lines += [f"LANT antx antl {antenna.inductance}",
                  f"RANT antl 0 {antenna.resistance}"]
    return lines


def common(conditions, vdd, temp, load, antenna):
    lines = [*includes(conditions, vdd, temp),
             f".include {kit_buffer(conditions.folder)}",
             "",
             *SUPPLY_LINES,
             "",
             "* analog front end",
             "XAFE vdd 0 vin vcm vref ant out sel trim0 trim1 trim2 trim3 trim4 zero saimp_afe",
             "",
             "* logic outputs through kit buffers",
             *(f"XB{name} d{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in BUFFERED),
             *(f"CW{name} {name} 0 10f" for name in BUFFERED),
             "",
             "* pad, ADC and antenna side",
             f"CPAD ant 0 {PAD_CAP}",
             f"CADC out 0 {ADC_CAP}"]
    if load == "antenna":
        lines += antenna_lines(antenna)
    elif load == "ref":
        lines += [f"CBOARD ant antx {BOARD_CAP}",
                  f"CREF antx 0 {REFERENCE_CAP}",
                  f"RLEAK antx 0 {LEAK_RESISTANCE:g}"]
    elif load != "open":
        raise ChannelError(f"unknown load {load}")
    return lines


def load_admittance(load, freq, antenna):
    if load == "open":
        return 0j
    if load == "ref":
        return reference_admittance(freq)
    w = 2 * math.pi * freq
    return 1.0 / (1.0 / (1j * w * BOARD_CAP) + antenna.impedance(freq))


def run(deck_path, log_path):
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log_file,
                              stderr=subprocess.STDOUT, cwd=deck_path.parent)
    log = log_path.read_text()
    # d_cosim only warns when its simulator did not start, so its messages fail the run here
    if done.returncode != 0 or re.search(r"(?im)^\s*error|singular matrix|timestep too small|simulation interrupted"
                                          r"|unable to open input file|co-simulator input counts", log):
        tail = "\n".join(log.splitlines()[-15:])
        raise ChannelError(f"ngspice failed on {deck_path.name} (exit {done.returncode}):\n{tail}")
    return log


def check_temperature(log, temp, deck):
    seen = re.findall(r"Doing analysis at TEMP = ([-\d.]+)", log)
    if not seen or any(abs(float(value) - temp) > 1e-6 for value in seen):
        raise ChannelError(f"{deck}: analysis ran at TEMP {seen}, expected {temp}")


def held_read(conditions, name, load, code, sel, antenna, vdd, temp, source, stop, step="2n"):
    """Run one read with SEL, TRIM and FIRE held and the tone SOURCE lines driving VIN."""
    lines = common(conditions, vdd, temp, load, antenna)
    levels = {"sel": sel, "fire": 0, "busy": 0, "wide": 0}
    levels |= {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
    lines += ["", "* held logic levels, ZERO released after the operating point as the controller does"]
    lines += [f"VD{name_} d{name_} 0 {'{vdd}' if levels[name_] else 0}" for name_ in BUFFERED if name_ != "zero"]
    lines += [f"VDzero dzero 0 pwl(0 {{vdd}} {SINE_ZERO_RELEASE} {{vdd}} {SINE_ZERO_RELEASE + EDGE} 0)"]
    lines += ["", *source,
              "RIN vin_src vin 50",
              "",
              ".control",
              f"tran 1n {stop:.4e} 0 {step}",
              f"wrdata {name}.txt v(out) v(xafe.xsub.ap)",
              ".endc",
              ".end"]
    deck = conditions.folder / f"{name}.sp"
    deck.write_text(f"saimp trim read {name}\n" + "\n".join(lines) + "\n")
    log = run(deck, conditions.folder / f"{name}.log")
    check_temperature(log, temp, deck.name)
    return read_columns(conditions.folder / f"{name}.txt", ["out", "ap"])


def sine_read(conditions, load, code, antenna, vdd=1.8, temp=27.0, freq=1e6, tag="", report=None):
    """Admittance read at one tone with the select held in each pass."""
    settle = sine_settle(load)
    results = {}
    ap_read = {}
    for sel in (0, 1):
        name = f"read_{tag}{load}_{code:02d}_sel{sel}"
        source = ["* tone behind 50 Ohm", f"VINS vin_src 0 sin({{vdd/2}} {SINE_AMPLITUDE} {freq})"]
        columns = held_read(conditions, name, load, code, sel, antenna, vdd, temp, source,
                            settle + SINE_PERIODS / freq, step=f"{SINE_MAX_STEP:.4e}")
        results[sel] = measure.tone(columns["time"], columns["out"], freq, settle, SINE_PERIODS)
        ap_read[sel] = float(np.mean(columns["ap"][columns["time"] >= settle]))
    if report:
        report(f"read {load} at code {code}: AP {ap_read[0]:.4f} V in pass A, {ap_read[1]:.4f} V in pass B")
    z = measure.zf_nominal(freq) * results[1] / results[0]
    return 1.0 / z


def tone_ratios(conditions, load, code, antenna, freqs=CALIBRATION_TONES, vdd=1.8, temp=27.0, tag="", report=None):
    """Ratio B/A at several tones read together, with the select held in each pass."""
    spectra = {}
    for sel in (0, 1):
        name = f"tones_{tag}{load}_{code:02d}_sel{sel}"
        source = ["* tones in series behind 50 Ohm"]
        for index, freq in enumerate(freqs):
            high = "vin_src" if index == 0 else f"vin_tone{index}"
            low = "0" if index == len(freqs) - 1 else f"vin_tone{index + 1}"
            level = "{vdd/2}" if index == 0 else "0"
            source.append(f"VINS{index} {high} {low} sin({level} {TONE_AMPLITUDE} {freq})")
        columns = held_read(conditions, name, load, code, sel, antenna, vdd, temp, source, TONE_SETTLE + TONE_WINDOW,
                            step=TONE_STEP)
        spectra[sel] = zf.tones(columns["time"], columns["out"], freqs, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
    ratios = {freq: spectra[1][freq] / spectra[0][freq] for freq in freqs}
    if report:
        report(f"tones {load} at code {code}: " + ", ".join(
            f"B/A {abs(value):.5f} at {math.degrees(cmath.phase(value)):+.3f} deg, {freq / 1e6:g} MHz"
            for freq, value in ratios.items()))
    return ratios


def trim_channel(conditions, antenna, report=print):
    """Production trim at 27 C and 1.8 V."""
    y_ref = complex(reference_admittance(1e6))
    done = {}

    # reuse a read of the same load and code, because the simulation would repeat exactly
    def read(load, code):
        if (load, code) not in done:
            done[load, code] = sine_read(conditions, load, code, antenna, report=report)
        value = done[load, code]
        report(f"trim read {load} at code {code}: Y = {value.real:.4e} {value.imag:+.4e}j S")
        return value

    return trim.search(read, y_ref)


def calibrate_feedback(conditions, code, antenna, one_mhz, vdd=1.8, temp=27.0, tag="", report=print):
    """Zf, its delay and the open pads at CODE, from the trim's 1 MHz reads there and the extra tones."""
    extra = {load: tone_ratios(conditions, load, code, antenna, vdd=vdd, temp=temp, tag=tag, report=report)
             for load in ("open", "ref")}
    try:
        calibration = zf.calibrate_from_reads(one_mhz, extra, reference_admittance, trim_temp=temp)
    except zf.ZfError as error:
        raise ChannelError(f"feedback calibration: {error}") from None
    report(f"Zf at code {code}: Rf {1e-3 / calibration.conductance:.3f} kOhm, Cf "
           f"{calibration.capacitance * 1e12:.4f} pF, delay {calibration.delay * 1e9:+.4f} ns, fit within "
           f"{calibration.misfit * 100:.3f}%; open {calibration.open_conductance * 1e6:+.4f} uS, "
           f"{calibration.open_capacitance * 1e12:.4f} pF, input skew {calibration.skew * 1e9:+.4f} ns")
    return calibration


def trim_and_calibrate(conditions, antenna, report=print):
    """The production trim, then the feedback calibration at its kept code."""
    result = trim_channel(conditions, antenna, report=report)
    return result, calibrate_feedback(conditions, result.code, antenna, result.kept_reads(), report=report)


def pulse(t, centre, v0=PULSE_V0, tau=PULSE_TAU):
    u = (t - centre) / tau
    return -v0 * u * np.exp(-(u * u - 1) / 2)


def stimulus(v0=PULSE_V0, wide=False):
    """PWL points of the pulse at each FIRE of one acquisition, a fortieth of its tau apart or closer.

    The wide pulse starts at FIRE, five of its tau before its centre, as a triggered generator must.
    """
    points = [(0.0, 0.0)]
    fires = fire_times()
    for fire in fires:
        if wide:
            centre, tau, start, step = fire + WIDE_DELAY, WIDE_TAU, fire, WIDE_PWL_STEP
        else:
            centre, tau, start, step = fire + PULSE_DELAY, PULSE_TAU, fire + PULSE_DELAY - 12 * PULSE_TAU, 1e-9
        stop = centre + (centre - start)
        for t in np.arange(start, stop + 0.5 * step, step):
            points.append((t, pulse(t, centre, v0, tau)))
    end = fires[-1] + RECORD_CYCLES * CLOCK_PERIOD + 1e-6
    points.append((end, 0.0))
    return " ".join(f"{t:.10e} {{vdd/2{v:+.9e}}}" for t, v in points), end


def controller(folder):
    """The controller's RTL compiled for Icarus beside the decks, with the start-up wait cut to 2 clocks.

    Build it before acquisitions run side by side, so that none of them finds a half-written file.
    """
    vvp = folder / "saimp_ctrl.vvp"
    if not vvp.exists():
        done = subprocess.run(["iverilog", "-g2012", "-P", "saimp_ctrl.STARTUP_CYCLES=2", "-o", str(vvp),
                               str(ROOT / "rtl/saimp_ctrl.sv")], capture_output=True, text=True)
        if done.returncode != 0:
            raise ChannelError(f"iverilog failed: {done.stderr}")
    return vvp


def designed_levels(code, wide=False):
    """The controller's outputs in one acquisition as the sequencer is designed to drive them, as (time, level) edges per pin.

    Each output moves on a clock edge, as the logic bench checks cycle by cycle against the RTL.
    """
    fires = fire_times()
    pass_end = (RECORD_CYCLES + GUARD_CYCLES) * CLOCK_PERIOD
    sel_edges = [fire - WAIT_CYCLES * CLOCK_PERIOD for fire in fires]
    end = fires[-1] + pass_end
    edges = {"sel": [(0.0, 1)], "zero": [(0.0, 1)], "fire": [(0.0, 0)], "busy": [(0.0, 0)], "wide": [(0.0, 0)]}
    edges |= {pin: [(0.0, (code >> bit) & 1)] for bit, pin in enumerate(TRIM_PINS)}
    edges["busy"] += [(sel_edges[0], 1), (end, 0)]
    for index, (sel_edge, fire) in enumerate(zip(sel_edges, fires)):
        edges["sel"].append((sel_edge, index % 2))
        edges["zero"] += [(sel_edge, 1), (sel_edge + ZERO_CYCLES * CLOCK_PERIOD, 0)]
        edges["fire"] += [(fire, 1), (fire + CLOCK_PERIOD, 0)]
    edges["zero"].append((end, 1))
    if wide:
        edges["wide"] += [(sel_edges[0], 1), (end, 0)]
    return edges


def controller_lines(conditions, code, mode):
    """Clock, reset, strobes and the controller's RTL co-simulated in Icarus."""
    vvp = controller(conditions.folder)
    return ["* clock, reset and strobes from 50 Ohm",
            f"VCLKS clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
            "RCLK clk_src clk 50",
            f"VRST rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {{vdd}})",
            f"VLOAD trim_load 0 pwl(0 0 {TRIM_LOAD_AT} 0 {TRIM_LOAD_AT + EDGE} {{vdd}} "
            f"{TRIM_LOAD_AT + CLOCK_PERIOD * 2} {{vdd}} {TRIM_LOAD_AT + CLOCK_PERIOD * 2 + EDGE} 0)",
            f"VSTART start 0 pwl(0 0 {START_AT} 0 {START_AT + EDGE} {{vdd}} "
            f"{START_AT + CLOCK_PERIOD * 2} {{vdd}} {START_AT + CLOCK_PERIOD * 2 + EDGE} 0)",
            *(f"VTI{bit} trim_in{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)),
            f"VMODE mode 0 {{vdd*{mode}}}",
            "",
            "* controller",
            "AIN [clk rst_n start trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 mode] "
            "[dclk drst_n dstart dtrim_load dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 dmode] to_logic",
            ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
            "ACTRL [dclk drst_n dstart dtrim_load dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 dmode] "
            "[" + " ".join(f"q{name}" for name in BUFFERED) + "] controller",
            # ngspice lowercases this path, so it names the file beside the deck alone
            f'.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12',
            "AOUT [" + " ".join(f"q{name}" for name in BUFFERED) + "] [" + " ".join(f"d{name}" for name in BUFFERED) + "] to_analog",
            ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"]


def played_back_lines(code, wide):
    """The controller's designed outputs as timed levels on the kit buffers' inputs, with its bridge's edges."""
    lines = ["* controller's designed sequence, played back"]
    levels = designed_levels(code, wide)
    for name in BUFFERED:
        points = []
        for time, level in levels[name]:
            if points:
                points.append(f"{time:.10e} {points[-1].split()[1]}")
                time += BRIDGE_EDGE
            points.append(f"{time:.10e} {'{vdd}' if level else 0}")
        lines.append(f"VD{name} d{name} 0 pwl({' '.join(points)})")
    return lines


def acquisition(conditions, code, antenna, tag="acq", v0=PULSE_V0, wide=False, played_back=False, max_step=None,
                load="antenna"):
    """One acquisition of two passes at the corner's supply and temperature, with the controller acting.

    MODE low gives the narrow pulse at both FIREs, MODE high the wide one (WIDE high). Played back, the
    controller's designed sequence drives the kit buffers in place of its co-simulated RTL and its clock.
    """
    mode = int(wide)
    pwl, end = stimulus(v0, wide)
    lines = common(conditions, conditions.vdd, conditions.temp, load, antenna)
    lines += ["", *(played_back_lines(code, wide) if played_back else controller_lines(conditions, code, mode))]
    lines += ["",
              "* stimulus behind 50 Ohm",
              f"VINS vin_src 0 pwl({pwl})",
              "RIN vin_src vin 50",
              "",
              ".control",
              f"tran 1n {end:.4e} 0 {max_step or (PLAYED_BACK_MAX_STEP if played_back else ACQUISITION_MAX_STEP)}",
              f"wrdata {tag}.txt " + " ".join(f"v({node})" for node in ACQUISITION_COLUMNS),
              ".endc",
              ".end"]
    deck = conditions.folder / f"{tag}.sp"
    deck.write_text(f"saimp channel acquisition {tag}\n" + "\n".join(lines) + "\n")
    log = run(deck, conditions.folder / f"{tag}.log")
    check_temperature(log, conditions.temp, deck.name)
    columns = read_columns(conditions.folder / f"{tag}.txt", ACQUISITION_COLUMNS)

    # the trim pins as the buffers drive them at the first FIRE
    at_fire = np.argmin(np.abs(columns["time"] - fire_times()[0]))
    applied = sum(int(columns[f"trim{bit}"][at_fire] > conditions.vdd / 2) << bit for bit in range(5))
    if applied != code:
        raise ChannelError(f"trim pins read code {applied} at FIRE, loaded code is {code}")
    return columns


def read_columns(path, names):
    """wrdata writes a time column before every vector."""
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ChannelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 100:
        raise ChannelError(f"{path}: shape {data.shape}, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: non-finite values")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    measure.check_record(columns["time"], columns["out"], str(path))
    return columns


def crossings(time, volts, level, rising=True):
    above = volts > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    result = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result
