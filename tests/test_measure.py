"""FFT divide, baseline and antenna model"""

import pathlib

import numpy as np
import pytest

from saimp import measure

CASES = pathlib.Path(__file__).parent / "cases"
FIRE = 30e-6


def load(name):
    return measure.read_record(CASES / name)


def z_at(pass_a, pass_b, freq=1e6):
    f, z = measure.divide(load(pass_a), load(pass_b), FIRE, FIRE)
    return measure.at_frequency(f, z, freq)


def test_capacitor_reads_minus_90_degrees():
    for freq in (1e6, 10e6):
        z = z_at("pass_a_capacitor.txt", "pass_b_capacitor.txt", freq)
        assert np.degrees(np.angle(z)) == pytest.approx(-90.0, abs=0.05)
        assert abs(z) == pytest.approx(1 / (2 * np.pi * freq * 10e-12), rel=1e-3)


def test_resistor_reads_its_value():
    z = z_at("pass_a_resistor.txt", "pass_b_resistor.txt")
    assert abs(z) == pytest.approx(20e3, rel=1e-3)
    assert np.degrees(np.angle(z)) == pytest.approx(0.0, abs=0.05)


def test_resistor_twice_its_value_fails():
    z = z_at("pass_a_resistor.txt", "pass_b_resistor.txt")
    assert abs(z) != pytest.approx(40e3, rel=1e-3)
    assert abs(z) != pytest.approx(10e3, rel=1e-3)


def test_swapped_passes_give_the_inverse():
    z = z_at("pass_b_resistor.txt", "pass_a_resistor.txt")
    assert abs(z) != pytest.approx(20e3, rel=0.1)


def test_ramp_on_record_is_removed():
    z = z_at("pass_a_resistor_ramp.txt", "pass_b_resistor.txt")
    assert abs(z) == pytest.approx(20e3, rel=1e-3)


def test_antenna_reads_the_model():
    antenna = measure.Antenna()
    assert abs(antenna.impedance(1e6)) == pytest.approx(25.48e3, rel=1e-3)
    z = z_at("pass_a_antenna.txt", "pass_b_antenna.txt")
    assert measure.error_pct(z, antenna.impedance(1e6)) == pytest.approx(0.0, abs=0.01)


def test_antenna_parameters_move_the_model():
    other = measure.Antenna(c0=12e-12, plasma_hz=0.5e6, collision_ratio=0.3)
    assert abs(other.impedance(1e6)) != pytest.approx(abs(measure.Antenna().impedance(1e6)), rel=0.01)
    z = z_at("pass_a_antenna.txt", "pass_b_antenna.txt")
    assert abs(measure.error_pct(z, other.impedance(1e6))) > 3


def test_bare_capacitor_antenna_is_measured():
    bare = measure.Antenna(c0=10e-12, plasma_hz=0)
    assert bare.impedance(1e6) == pytest.approx(1 / (2j * np.pi * 1e6 * 10e-12))
    z = z_at("pass_a_capacitor.txt", "pass_b_capacitor.txt")
    assert measure.error_pct(z, bare.impedance(1e6)) == pytest.approx(0.0, abs=0.05)
    assert abs(measure.error_pct(z, measure.Antenna(c0=20e-12, plasma_hz=0).impedance(1e6))) > 40


@pytest.mark.parametrize("field, value", [("c0", -10e-12), ("c0", 0.0), ("plasma_hz", -1.0),
                                          ("plasma_hz", float("nan")), ("collision_ratio", float("inf"))])
def test_antenna_rejects_negative_and_non_finite_values(field, value):
    with pytest.raises(ValueError, match=field):
        measure.Antenna(**{field: value})


def test_sel_edge_tail_needs_the_long_wait():
    # 0.5 mV tail of a 10 mV driver offset, decaying with Rf Cf = 1 us from the SEL edge
    short = z_at("pass_a_resistor_wait10.txt", "pass_b_resistor.txt")
    long = z_at("pass_a_resistor_wait20.txt", "pass_b_resistor.txt")
    assert abs(measure.error_pct(short, 20e3)) > 1.0
    assert abs(measure.error_pct(long, 20e3)) < 0.05


def test_open_admittance_is_subtracted():
    z_true = 25e3 - 3e3j
    y_open = 2j * np.pi * 1e6 * 3e-12
    z_read = 1 / (1 / z_true + y_open)
    assert measure.subtract_open(z_read, y_open) == pytest.approx(z_true)


def test_tone_amplitude_and_phase():
    t = np.arange(0, 20e-6, 1e-9)
    v = 0.9 + 0.05 * np.cos(2 * np.pi * 1e6 * t - 0.3) + 2.0 * t
    a = measure.tone(t, v, 1e6, 10e-6, 8)
    assert abs(a) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(a) == pytest.approx(-0.3 + 2 * np.pi * 1e6 * 10e-6 % (2 * np.pi), abs=1e-3)


def test_truncated_record_fails(tmp_path):
    lines = (CASES / "pass_a_resistor.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.RecordError, match="covers"):
        measure.divide(measure.read_record(cut), load("pass_b_resistor.txt"), FIRE, FIRE)


def test_garbled_record_fails(tmp_path):
    lines = (CASES / "pass_a_resistor.txt").read_text().splitlines()
    lines[100] = "3.0e-05 0.9 extra"
    bad = tmp_path / "columns.txt"
    bad.write_text("\n".join(lines))
    with pytest.raises(measure.RecordError, match="columns"):
        measure.read_record(bad)
    lines[100] = "3.0e-05 0.9x"
    bad.write_text("\n".join(lines))
    with pytest.raises(measure.RecordError, match="not a number"):
        measure.read_record(bad)


def test_non_finite_record_fails(tmp_path):
    lines = (CASES / "pass_a_resistor.txt").read_text().splitlines()
    time = lines[200].split()[0]
    lines[200] = f"{time} nan"
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines))
    with pytest.raises(measure.RecordError, match="non-finite"):
        measure.read_record(bad)


def test_empty_and_backwards_records_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.RecordError, match="empty"):
        measure.read_record(empty)
    lines = (CASES / "pass_a_resistor.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    back = tmp_path / "back.txt"
    back.write_text("\n".join(lines))
    with pytest.raises(measure.RecordError, match="increase"):
        measure.read_record(back)
