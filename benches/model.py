#!/usr/bin/env python3
"""saimp model bench"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import channel  # noqa: E402
import channel_decks  # noqa: E402
from saimp import fit, measure, model, trim  # noqa: E402

ROOT = channel_decks.ROOT
CODE = 16
FIT_CODES = (0, 16, 31)
WORKERS = 3

# AC sweeps, points per decade and span
AC_POINTS = 20
AC_START = 1e3
AC_STOP = 1e9

# fitted bands
DRIVER_BAND = (10e3, 100e6)
ADMITTANCE_BAND = (300e3, 3e6)
READOUT_BAND = (100e3, 20e6)

# nodes of saimp_afe whose wire loads the readout deck repeats
READOUT_WIRES = ("sp", "sn", "sub_out", "out", "ib_sub", "ib_buf")

# The reset switches held weakly on give the operating point a path at AP and AN. At 10 pA their
# resistance is in the GOhm range, so the subtractor's gain at 1 MHz is not moved by them.
ZERO_HOLD = ["IZERO 0 zero 10p",
             "XMZR zero zero vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42"]

PARAMETER_HEADER = "saimp_afe model parameters"

# a path whose share is below this is written as zero
NEGLIGIBLE = 1e-3


class ModelBenchError(RuntimeError):
    """A simulation, fit or model run of the model bench that failed."""


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise ModelBenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelBenchError(f"{name} is not set; run this bench through signoff")
    return value


def wire_loads():
    """Estimated wire capacitors of saimp_afe, by net."""
    text = (ROOT / "cells/saimp_afe.spice").read_text()
    loads = {}
    for name, node, value in re.findall(r"(?mi)^(C\w+)\s+(\S+)\s+VSS\s+(\S+)\s*$", text):
        loads[node.lower()] = channel.spice_number(value)
    return loads


def trim_levels(code):
    return [f"VT{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)]


def head(conditions, title):
    return [title, *channel_decks.includes(conditions, conditions.vdd, conditions.temp), ""]


def sweep():
    return f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"


def driver_deck(conditions, antenna):
    """Driver opened at INN by a Tian probe, loaded as in the channel, in both passes."""
    lines = head(conditions, "saimp model driver gain")
    lines += [f".include {ROOT / 'benches/frontend.spice'}",
              ".param sel=0",
              "",
              *channel_decks.SUPPLY_LINES,
              "",
              "* stimulus from 50 Ohm",
              "VINS vin_src 0 DC {vdd/2} AC 0",
              "RIN vin_src inp 50",
              "",
              "* select and trim levels",
              "VSEL sel 0 {sel*vdd}",
              *trim_levels(CODE),
              *ZERO_HOLD,
              "",
              "* front end, opened at the driver's INN",
              "Xfe vdd 0 inp vcm vref ant vout out sel trim0 trim1 trim2 trim3 trim4 zero",
              "+ inn an an ib_drv ib_drv sub_out saimp_bench_frontend",
              "VPROBE inn ant DC 0 AC 0",
              "IPROBE 0 ant DC 0 AC 0",
              "",
              "* pad, board capacitor, antenna and ADC",
              f"CPAD ant 0 {channel_decks.PAD_CAP}",
              *channel_decks.antenna_lines(antenna),
              f"CADC out 0 {channel_decks.ADC_CAP}",
              "",
              ".control",
              "set wr_singlescale",
              "foreach pass 0 1",
              "  alterparam sel = $pass",
              "  reset",
              "  op",
              '  echo "bias sel $pass vout $&v(vout) ant $&v(ant) out $&v(out) vcm $&v(vcm) vin $&v(inp)"',
              "",
              "  * inject voltage",
              "  alter @vprobe[acmag] = 1",
              "  alter @iprobe[acmag] = 0",
              "  alter @vins[acmag] = 0",
              f"  {sweep()}",
              "  wrdata driver_v_sel{$pass}.txt v(vout) v(inp) v(inn) v(ant)",
              "",
              "  * inject current",
              "  alter @vprobe[acmag] = 0",
              "  alter @iprobe[acmag] = 1",
              f"  {sweep()}",
              "  wrdata driver_i_sel{$pass}.txt i(vprobe)",
              "",
              "  * close the loop and drive VIN",
              "  alter @iprobe[acmag] = 0",
              "  alter @vins[acmag] = 1",
              f"  {sweep()}",
              "  wrdata driver_c_sel{$pass}.txt v(inp) v(vout) v(ant) v(out) i(vprobe)",
              "end",
              ".endc",
              ".end"]
    return lines


def feedback_deck(conditions):
    """Feedback network between two held nodes, at three codes."""
    lines = head(conditions, "saimp model feedback admittance")
    lines += [".param code=16",
              *(f".param b{bit}={{floor(code/{1 << bit}) - 2*floor(code/{2 << bit})}}" for bit in range(5)),
              "VDD vdd 0 {vdd}",
              *(f"VT{bit} trim{bit} 0 {{b{bit}*vdd}}" for bit in range(5)),
              "XFB out ant trim0 trim1 trim2 trim3 trim4 vdd 0 saimp_feedback",
              "VO out 0 DC {vdd/2} AC 0",
              "VA ant 0 DC {vdd/2} AC 0",
              "",
              ".control",
              "set wr_singlescale",
              "foreach code " + " ".join(str(code) for code in FIT_CODES),
              "  alterparam code = $code",
              "  reset",
              "  alter @vo[acmag] = 1",
              "  alter @va[acmag] = 0",
              f"  {sweep()}",
              "  wrdata feedback_out_code{$code}.txt i(vo) i(va)",
              "  alter @vo[acmag] = 0",
              "  alter @va[acmag] = 1",
              f"  {sweep()}",
              "  wrdata feedback_ant_code{$code}.txt i(vo) i(va)",
              "end",
              ".endc",
              ".end"]
    return lines


def readout_deck(conditions):
    """Select, subtractor and buffer into the ADC, driven from VOUT, ANT and VCM in each pass."""
    wires = wire_loads()
    missing = [node for node in READOUT_WIRES if node not in wires]
    if missing:
        raise ModelBenchError(f"cells/saimp_afe.spice has no wire load on {', '.join(missing)}")
    lines = head(conditions, "saimp model readout")
    lines += [".param sel=0",
              "",
              "* supply and bench levels",
              "VDD vdd 0 {vdd}",
              "VREFS vref_src 0 0.5",
              "RREF vref_src vref 50",
              "VSEL sel 0 {sel*vdd}",
              *ZERO_HOLD,
              "",
              "* held inputs",
              "VO vout 0 DC {vdd/2} AC 0",
              "VA ant 0 DC {vdd/2} AC 0",
              "VC vcm 0 DC {vdd/2} AC 0",
              "",
              "* blocks as saimp_afe wires them, the driver's reference tied off",
              "Xbias vdd 0 vdd ib_sub ib_buf saimp_bias",
              "Xsel vout ant vcm sel sp sn vdd 0 saimp_select",
              "Xsub sp sn vref sub_out ib_sub vdd 0 zero saimp_subtractor",
              "Xbuf sub_out out ib_buf vdd 0 saimp_buffer",
              *(f"Cw_{node} {node} 0 {wires[node]:g}" for node in READOUT_WIRES),
              f"CADC out 0 {channel_decks.ADC_CAP}",
              "",
              ".control",
              "set wr_singlescale",
              "foreach pass 0 1",
              "  alterparam sel = $pass",
              "  reset",
              "  op",
              '  echo "bias sel $pass out $&v(out) sub_out $&v(sub_out)"']
    for source in ("vo", "va", "vc"):
        lines += [f"  alter @{other}[acmag] = {1 if other == source else 0}" for other in ("vo", "va", "vc")]
        lines += [f"  {sweep()}",
                  f"  wrdata readout_{source}_sel{{$pass}}.txt v(sub_out) v(out) i(vo) i(va) i(vc)"]
    lines += ["end", ".endc", ".end"]
    return lines


def run_deck(conditions, name, lines):
    deck = conditions.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = channel_decks.run(deck, conditions.folder / f"{name}.log")
    channel_decks.check_temperature(log, conditions.temp, deck.name)
    return log


def biases(log, names):
    """The echoed operating point of each pass."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "bias" and words[1] == "sel":
            values = dict(zip(words[3::2], words[4::2]))
            try:
                found[int(words[2])] = {name: float(values[name]) for name in names}
            except (KeyError, ValueError):
                raise ModelBenchError(f"unreadable operating point line: {line.strip()}") from None
    if sorted(found) != [0, 1]:
        raise ModelBenchError(f"operating points found for passes {sorted(found)}, expected 0 and 1")
    return found


def read(conditions, name, names):
    return fit.read_response(conditions.folder / name, names)


def fit_driver(conditions, log, params, report):
    """Loaded open-loop gain, the driver's input admittance in the loop, and the biases."""
    bias = biases(log, ["vout", "ant", "out", "vcm", "vin"])
    params["vcm_bias"] = bias[0]["vcm"]
    params["vin_bias"] = bias[0]["vin"]
    params["vout_bias"] = bias[0]["vout"]
    params["vant_bias"] = bias[0]["ant"]
    for sel, tag in ((0, "a"), (1, "b")):
        freq, v = read(conditions, f"driver_v_sel{sel}.txt", ["vout", "inp", "inn", "ant"])
        gain = v["vout"] / (v["inp"] - v["inn"])
        driver = fit.rational(*fit.band(freq, gain, *DRIVER_BAND), zeros=1, poles=2, name=f"driver gain, pass {tag.upper()}")
        if driver.gain <= 0 or min(driver.poles_hz) <= 0:
            raise ModelBenchError(f"driver fit in pass {tag.upper()} is unstable: {driver}")
        params[f"driver_{tag}_gain"] = driver.gain
        params[f"driver_{tag}_pole1_hz"], params[f"driver_{tag}_pole2_hz"] = driver.poles_hz
        params[f"driver_{tag}_zero_hz"] = driver.zeros_hz[0]
        report[f"driver_{tag}_fit_residual_pct"] = 100 * driver.residual
        ugf = unity_crossing(freq, driver.response(freq))
        report[f"driver_{tag}_dc_gain_db"] = 20 * math.log10(abs(driver.gain))
        report[f"driver_{tag}_ugf_mhz"] = ugf / 1e6

        # driver's input admittance with the loop closed, which bootstraps its input pair
        freq, c = read(conditions, f"driver_c_sel{sel}.txt", ["inp", "vout", "ant", "out", "probe"])
        entering = -c["probe"] / c["ant"]
        inn = fit.admittance(*fit.band(freq, entering, *ADMITTANCE_BAND), name=f"driver input, pass {tag.upper()}",
                             limit=0.2)
        params[f"c_driver_in_{tag}_f"] = inn.capacitance
        params[f"g_driver_in_{tag}_s"] = inn.conductance
        report[f"driver_in_{tag}_fit_residual_pct"] = 100 * inn.residual
    return bias


def unity_crossing(freq, gain):
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelBenchError("fitted driver gain does not cross unity in the sweep")
    index = below[0]
    f0, f1 = np.log(freq[index - 1]), np.log(freq[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    return float(np.exp(f0 - m0 * (f1 - f0) / (m1 - m0)))


def fit_feedback(conditions, params, report, strict=True):
    """Cf against the code, Rf, and the network's own capacitance at ANT."""
    cf, rf, c_ant = [], [], []
    for code in FIT_CODES:
        freq, out_driven = read(conditions, f"feedback_out_code{code}.txt", ["out", "ant"])
        _, ant_driven = read(conditions, f"feedback_ant_code{code}.txt", ["out", "ant"])

        # currents entering the network from each held node
        across = fit.admittance(*fit.band(freq, out_driven["ant"], *ADMITTANCE_BAND), name=f"Yf at code {code}")
        to_ground = fit.admittance(*fit.band(freq, -ant_driven["ant"] - out_driven["ant"], *ADMITTANCE_BAND),
                                   name=f"ANT to ground at code {code}", limit=0.2)
        cf.append(across.capacitance)
        rf.append(1.0 / across.conductance)
        c_ant.append(to_ground.capacitance)
        report[f"yf_code{code}_fit_residual_pct"] = 100 * across.residual
        say(f"code {code}: Cf {cf[-1] * 1e12:.4f} pF, Rf {rf[-1] / 1e3:.3f} kOhm, "
            f"ANT side {c_ant[-1] * 1e15:.1f} fF")
    # A fit alone reports a trim that is not linear in the code, so its row can judge it. The
    # model itself needs the straight line, so the whole bench stops on it.
    cf_fixed, cf_unit, miss = fit.linear_in_code(FIT_CODES, cf, "Cf", limit=2e-3 if strict else 1.0)
    # the model's own trim span, from the straight line that it holds for Cf
    top = max(trim.CODES)
    report["trim_span_pct"] = 100 * top * cf_unit / (2 * cf_fixed + top * cf_unit)
    params["cf_fixed_f"] = cf_fixed
    params["cf_unit_f"] = cf_unit
    params["rf_ohm"] = rf[FIT_CODES.index(CODE)]
    offset, slope, _ = fit.linear_in_code(FIT_CODES, c_ant, "feedback capacitance at ANT", limit=0.2)
    params["c_feedback_ant_f"] = offset
    params["c_feedback_ant_unit_f"] = slope
    report["cf_linear_miss_pct"] = 100 * miss
    report["rf_spread_pct"] = 100 * (max(rf) / min(rf) - 1)


def fit_readout(conditions, log, params, report):
    """Gains and poles from each input to the subtractor's output, the buffer, and the input admittances."""
    bias = biases(log, ["out", "sub_out"])
    params["out_bias"] = bias[0]["out"]
    for sel, tag in ((0, "a"), (1, "b")):
        currents = {}
        for source, node in (("vo", "vout"), ("va", "ant"), ("vc", "vcm")):
            freq, r = read(conditions, f"readout_{source}_sel{sel}.txt", ["sub_out", "out", "vo", "va", "vc"])
            band_freq, sub = fit.band(freq, r["sub_out"], *READOUT_BAND)
            if np.max(np.abs(sub)) < NEGLIGIBLE:
                # an open path, whose corners only need to be finite
                params[f"sub_{tag}_{node}_gain"] = 0.0
                params[f"sub_{tag}_{node}_pole_hz"] = 1e9
                params[f"sub_{tag}_{node}_zero_hz"] = 1e9
            else:
                # the zero, in the right half plane, stands for the OTA's excess phase
                path = fit.rational(band_freq, sub, zeros=1, poles=1, name=f"subtractor from {node}, pass {tag.upper()}")
                params[f"sub_{tag}_{node}_gain"] = path.gain
                params[f"sub_{tag}_{node}_pole_hz"] = path.poles_hz[0]
                params[f"sub_{tag}_{node}_zero_hz"] = path.zeros_hz[0]
                report[f"sub_{tag}_{node}_fit_residual_pct"] = 100 * path.residual
            currents[node] = {name: -r[source_name] for name, source_name in (("vout", "vo"), ("ant", "va"))}
            if node == "ant" and sel == 0:
                buffer = fit.rational(band_freq, fit.band(freq, r["out"], *READOUT_BAND)[1] / sub,
                                      zeros=0, poles=1, name="buffer")
                params["buffer_gain"] = buffer.gain
                params["buffer_pole_hz"] = buffer.poles_hz[0]
                report["buffer_fit_residual_pct"] = 100 * buffer.residual

        # current into ANT: Y_aa v_ant + Y_ao v_out, split into a part across Zf and one to ground
        y_across = -currents["vout"]["ant"]
        y_ground = currents["ant"]["ant"] + currents["vout"]["ant"]
        freq_band, across = fit.band(freq, y_across, *ADMITTANCE_BAND)
        if np.max(np.abs(across)) < NEGLIGIBLE * np.max(np.abs(fit.band(freq, y_ground, *ADMITTANCE_BAND)[1])):
            params[f"c_across_{tag}_f"] = 0.0
            params[f"g_across_{tag}_s"] = 0.0
        else:
            fitted = fit.admittance(freq_band, across, name=f"readout across Zf, pass {tag.upper()}", limit=0.2)
            params[f"c_across_{tag}_f"] = fitted.capacitance
            params[f"g_across_{tag}_s"] = fitted.conductance
        fitted = fit.admittance(*fit.band(freq, y_ground, *ADMITTANCE_BAND),
                                name=f"readout ANT to ground, pass {tag.upper()}", limit=0.2)
        params[f"c_readout_ant_{tag}_f"] = fitted.capacitance
        params[f"g_readout_ant_{tag}_s"] = fitted.conductance


def block_fit(conditions, antenna, workers=WORKERS, strict=True):
    """Run the block decks and fit them; returns the parameters and the fit figures."""
    decks = {"driver": driver_deck(conditions, antenna),
             "feedback": feedback_deck(conditions),
             "readout": readout_deck(conditions)}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        logs = dict(zip(decks, pool.map(lambda name: run_deck(conditions, f"model_{name}", decks[name]), decks)))
    params = {"vdd": conditions.vdd, "temp": conditions.temp}
    report = {}
    fit_driver(conditions, logs["driver"], params, report)
    fit_feedback(conditions, params, report, strict)
    fit_readout(conditions, logs["readout"], params, report)
    wires = wire_loads()
    params["c_pad_f"] = channel_decks.PAD_CAP
    params["c_wire_ant_f"] = wires.get("ant", 0.0)
    return params, report


def header_lines(conditions):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    command = " ".join(["python3", "benches/model.py", *sys.argv[1:]])
    return [f"{PARAMETER_HEADER} at corner {corner} ({conditions.vdd:g} V, {conditions.temp:g} C), generated by "
            f"`{command}` through signoff (make model-fit CORNER={corner})",
            "names end in their unit: _hz, _f, _s, _ohm; gains are V/V; biases are volts"]


def print_fit(params, report):
    cf_16 = params["cf_fixed_f"] + CODE * params["cf_unit_f"]
    figure("driver_dc_gain_db", report["driver_a_dc_gain_db"])
    figure("driver_ugf_mhz", report["driver_a_ugf_mhz"])
    figure("cf_code16_pf", cf_16 * 1e12)
    figure("cf_unit_ff", params["cf_unit_f"] * 1e15)
    figure("rf_kohm", params["rf_ohm"] / 1e3)
    figure("c_across_a_ff", params["c_across_a_f"] * 1e15)
    for name in ("sub_a_vout_gain", "sub_a_ant_gain", "sub_b_ant_gain", "sub_b_vcm_gain", "buffer_gain"):
        figure(name, params[name])
    figure("buffer_pole_mhz", params["buffer_pole_hz"] / 1e6)
    for name, value in report.items():
        if name.endswith("_residual_pct") or name.endswith("_miss_pct") or name in ("rf_spread_pct", "trim_span_pct"):
            figure(name, value)


def transistor_ac_read(conditions):
    """Z read at 1 MHz from the driver deck's closed-loop sweeps, Zf,nom times OUT's ratio of pass B to pass A."""
    out = {}
    for sel in (0, 1):
        freq, c = read(conditions, f"driver_c_sel{sel}.txt", ["inp", "vout", "ant", "out", "probe"])
        out[sel] = measure.at_frequency(freq, c["out"] / c["inp"], 1e6)
    return measure.zf_nominal(1e6) * out[1] / out[0]


def check_model_fire(columns):
    seen = model.fire_edges(columns)
    designed = channel_decks.fire_times()
    error = max(abs(a - b) for a, b in zip(seen, designed))
    if error > channel_decks.FIRE_TOLERANCE:
        raise ModelBenchError(f"model FIRE is {error * 1e9:.2f} ns from its designed time")
    return error


def compare(params_path, conditions, antenna, acquisition_future):
    """Model and transistor reads at the same code, divided and open-subtracted alike."""
    folder = conditions.folder

    # model build, open read and acquisition
    say("building the model")
    binary = model.build(folder / "model_build")
    y_open_model = model.sine_read(binary, params_path, "open", CODE, antenna, folder)
    say(f"model open read at code {CODE}: Y = {y_open_model.real:.4e} {y_open_model.imag:+.4e}j S")
    model_columns = model.acquisition(binary, params_path, CODE, antenna, folder)
    figure("model_fire_error_ns", check_model_fire(model_columns) * 1e9)

    # model against the transistors' AC at the fitted point, before any large-signal effect
    z_ac_model = 1.0 / model.sine_read(binary, params_path, "antenna", CODE, antenna, folder)
    z_ac_transistor = transistor_ac_read(conditions)
    figure("ac_z_diff_pct", 100 * (abs(z_ac_model) / abs(z_ac_transistor) - 1))
    figure("ac_z_diff_phase_deg", float(np.degrees(np.angle(z_ac_model / z_ac_transistor))))

    # transistor open read while the acquisition runs
    say(f"transistor open read at code {CODE}, {conditions.vdd:g} V, {conditions.temp:g} C")
    y_open_transistor = channel_decks.sine_read(conditions, "open", CODE, antenna, vdd=conditions.vdd,
                                                temp=conditions.temp, report=say)
    say(f"transistor open read: Y = {y_open_transistor.real:.4e} {y_open_transistor.imag:+.4e}j S")
    figure("y_open_diff_pct", 100 * (abs(y_open_model) / abs(y_open_transistor) - 1))
    transistor_columns = acquisition_future.result()

    # same divide and open subtraction for both
    freqs = [1e6, 10e6]
    z_model = model.impedance(model_columns, y_open_model, freqs, fire=channel_decks.fire_times())
    z_transistor = model.impedance(transistor_columns, y_open_transistor, freqs, fire=channel_decks.fire_times())
    for f, zm, zt in zip(freqs, z_model, z_transistor):
        say(f"{f / 1e6:g} MHz: model {abs(zm) / 1e3:.4f} kOhm {np.degrees(np.angle(zm)):.3f} deg, "
            f"transistors {abs(zt) / 1e3:.4f} kOhm {np.degrees(np.angle(zt)):.3f} deg")
    figure("z_model_kohm", abs(z_model[0]) / 1e3)
    figure("z_transistor_kohm", abs(z_transistor[0]) / 1e3)
    figure("z_diff_pct", 100 * (abs(z_model[0]) / abs(z_transistor[0]) - 1))
    figure("z_diff_phase_deg", float(np.degrees(np.angle(z_model[0] / z_transistor[0]))))
    figure("z_diff_10mhz_pct", 100 * (abs(z_model[1]) / abs(z_transistor[1]) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="stop after the fit and params.txt")
    channel.antenna_options(parser)
    args = parser.parse_args()
    try:
        antenna = channel.antenna_from(args)
    except ValueError as error:
        raise ModelBenchError(str(error)) from None

    conditions = channel_decks.Conditions(
        header=pathlib.Path(environment("SIGNOFF_HEADER")),
        netlist=pathlib.Path(environment("SIGNOFF_NETLIST")),
        folder=pathlib.Path(environment("SIGNOFF_DIR")).resolve(),
        vdd=float(environment("SIGNOFF_VDD")),
        temp=float(environment("SIGNOFF_TEMP")))
    params_path = conditions.folder / "params.txt"
    channel_decks.kit_buffer(conditions.folder)

    with concurrent.futures.ThreadPoolExecutor(1) as background:
        # start the transistor acquisition first, because it is the longest run
        acquisition = None
        if not args.fit_only:
            # The controller's sequence is played back at the co-simulated run's step, which reads |Z| at
            # 1 MHz alike within 0.0004%, because the model runs the controller's RTL itself.
            say(f"transistor acquisition at code {CODE}, {conditions.vdd:g} V, {conditions.temp:g} C, sequence played back")
            acquisition = background.submit(channel_decks.acquisition, conditions, CODE, antenna, played_back=True,
                                            max_step=channel_decks.ACQUISITION_MAX_STEP)

        # block AC runs and the fit
        say(f"block AC runs at {conditions.vdd:g} V, {conditions.temp:g} C")
        params, report = block_fit(conditions, antenna, workers=WORKERS if args.fit_only else WORKERS - 1,
                                    strict=not args.fit_only)
        model.write_parameters(params_path, params, header_lines(conditions))
        say(f"wrote {params_path}")
        print_fit(params, report)
        if args.fit_only:
            return

        compare(params_path, conditions, antenna, acquisition)


if __name__ == "__main__":
    channel_decks.record_cpu_time()
    try:
        main()
    except (ModelBenchError, channel_decks.ChannelError, fit.FitError, model.ModelError,
            measure.RecordError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
