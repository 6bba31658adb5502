"""Block fits and the behavioural model"""

import math
import pathlib
import sys

import numpy as np
import pytest

from saimp import fit, measure, model

CASES = pathlib.Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_fit_cases  # noqa: E402

TOLERANCE = 0.01


def load(name):
    freq, values = fit.read_response(CASES / name, ["response"])
    return freq, values["response"]


def fitted_driver():
    return fit.rational(*load("fit_driver.txt"), zeros=1, poles=2, name="driver")


def driver_figures(result):
    return {"gain": result.gain, "pole1_hz": result.poles_hz[0], "pole2_hz": result.poles_hz[1],
            "zero_hz": result.zeros_hz[0]}


def test_driver_gain_poles_and_zero_are_recovered():
    figures = driver_figures(fitted_driver())
    for name, value in make_fit_cases.DRIVER.items():
        print(f"{name}: fitted {figures[name]:.6g}, generated {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=TOLERANCE)


@pytest.mark.parametrize("name", sorted(make_fit_cases.DRIVER))
def test_driver_fit_rejects_a_factor_of_two(name):
    figures = driver_figures(fitted_driver())
    for factor in (0.5, 2.0):
        assert figures[name] != pytest.approx(make_fit_cases.DRIVER[name] * factor, rel=TOLERANCE)


def test_driver_fit_residual_is_small():
    assert fitted_driver().residual < 1e-6


def test_admittance_gives_conductance_and_capacitance():
    result = fit.admittance(*load("fit_admittance.txt"))
    assert result.conductance == pytest.approx(make_fit_cases.CONDUCTANCE, rel=TOLERANCE)
    assert result.capacitance == pytest.approx(make_fit_cases.CAPACITANCE, rel=TOLERANCE)
    assert result.capacitance != pytest.approx(2 * make_fit_cases.CAPACITANCE, rel=TOLERANCE)


def test_three_poles_fitted_with_one_fail_on_residual():
    with pytest.raises(fit.FitError, match="residual"):
        fit.rational(*load("fit_three_poles.txt"), zeros=0, poles=1, name="three poles")


@pytest.mark.parametrize("name, message", [("fit_truncated.txt", "columns"), ("fit_garbled.txt", "not a number"),
                                           ("fit_nonfinite.txt", "non-finite"), ("fit_short.txt", "points")])
def test_broken_ac_data_fails_clearly(name, message):
    with pytest.raises(fit.FitError, match=message):
        load(name)


def test_fit_error_is_a_value_error():
    assert issubclass(fit.FitError, ValueError)


def test_non_finite_values_are_refused_by_the_fits():
    freq, values = load("fit_admittance.txt")
    values = values.copy()
    values[3] = complex(math.inf, 0)
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.admittance(freq, values)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"rf_ohm": 1e5, "cf_unit_f": 1.032e-13}, ["test parameters"])
    assert path.read_text().startswith("* test parameters\n")
    assert model.read_parameters(path) == {"rf_ohm": 1e5, "cf_unit_f": 1.032e-13}
    path.write_text("rf_ohm 1e5 extra\n")
    with pytest.raises(ValueError, match="name and a value"):
        model.read_parameters(path)


def ideal_parameters():
    """A front end with a fast driver and readout, no parasitics beyond the pad, and Cf of 10 pF at code 16."""
    params = {"vdd": 1.8, "vin_bias": 0.9, "vcm_bias": 0.9, "vout_bias": 0.9, "vant_bias": 0.9, "out_bias": 1.0,
              "rf_ohm": 100e3, "cf_fixed_f": 8.4e-12, "cf_unit_f": 0.1e-12, "c_feedback_ant_f": 0.0,
              "c_feedback_ant_unit_f": 0.0, "c_pad_f": 2e-12, "c_wire_ant_f": 0.0,
              "buffer_gain": 1.0, "buffer_pole_hz": 1e9}
    for tag in ("a", "b"):
        params |= {f"driver_{tag}_gain": 1e4, f"driver_{tag}_pole1_hz": 10e3, f"driver_{tag}_pole2_hz": 1e9,
                   f"driver_{tag}_zero_hz": 1e12}
        for name in ("driver_in", "across", "readout_ant"):
            params |= {f"c_{name}_{tag}_f": 0.0, f"g_{name}_{tag}_s": 0.0}
        gains = {"vout": 1.0, "ant": -1.0, "vcm": 0.0} if tag == "a" else {"vout": 0.0, "ant": 1.0, "vcm": -1.0}
        for node, gain in gains.items():
            params |= {f"sub_{tag}_{node}_gain": gain, f"sub_{tag}_{node}_pole_hz": 1e9,
                       f"sub_{tag}_{node}_zero_hz": 1e12}
    return params


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    """The model built once, with the ideal front end's parameters."""
    folder = tmp_path_factory.mktemp("model")
    params_path = folder / "params.txt"
    model.write_parameters(params_path, ideal_parameters() | {"temp": 27.0},
                           ["ideal front end for the passive-load tests"])
    print("building the model")
    return model.build(folder / "build"), params_path


def test_model_reads_a_bare_capacitor(tmp_path, ideal_model):
    binary, params_path = ideal_model
    antenna = measure.Antenna(c0=10e-12, plasma_hz=0)

    print("open read and acquisition with a bare 10 pF antenna")
    y_open = model.sine_read(binary, params_path, "open", 16, antenna, tmp_path)
    assert y_open.imag == pytest.approx(2 * np.pi * 1e6 * 2e-12, rel=0.01)
    columns = model.acquisition(binary, params_path, 16, antenna, tmp_path)
    z = model.impedance(columns, y_open, [1e6])[0]
    print(f"|Z| {abs(z) / 1e3:.4f} kOhm, phase {np.degrees(np.angle(z)):.3f} deg")
    assert np.degrees(np.angle(z)) == pytest.approx(-90.0, abs=0.1)
    assert abs(z) == pytest.approx(1 / (2 * np.pi * 1e6 * 10e-12), rel=1e-3)


def test_model_two_band_reads_the_antenna_over_the_band(tmp_path, ideal_model):
    binary, params_path = ideal_model
    antenna = measure.Antenna()

    print("trim and feedback calibration of the ideal front end")
    result, calibration = model.trim_and_calibrate(binary, params_path, antenna, tmp_path)
    assert 1 / calibration.conductance == pytest.approx(100e3, rel=1e-3)
    assert calibration.capacitance == pytest.approx(8.4e-12 + result.code * 0.1e-12, rel=1e-3)
    assert calibration.open_capacitance == pytest.approx(2e-12, rel=1e-3)

    print("narrow and wide acquisitions, divided over the band")
    columns = model.two_band_acquisition(binary, params_path, result.code, antenna, tmp_path)
    assert len(model.fire_edges(columns, 4)) == 4
    freqs = np.array([0.1e6, 0.6e6, 1e6, 20e6])
    z, two_band = model.band_impedance(columns, calibration, freqs, 27.0)
    assert not two_band.clipped
    assert two_band.from_wide[np.searchsorted(two_band.freq, 0.1e6)]
    for freq, value in zip(freqs, z):
        truth = antenna.impedance(freq)
        print(f"{freq / 1e6:g} MHz: {100 * (abs(value) / abs(truth) - 1):+.3f}%, "
              f"{np.degrees(np.angle(value / truth)):+.3f} deg")
        assert abs(value) == pytest.approx(abs(truth), rel=2e-3)
        assert np.degrees(np.angle(value / truth)) == pytest.approx(0.0, abs=0.1)
