"""Channel bench options and deck writing"""

import argparse
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import channel  # noqa: E402
import channel_decks  # noqa: E402

from saimp import measure  # noqa: E402


def defaults():
    return argparse.Namespace(c0=measure.Antenna.c0, plasma_hz=measure.Antenna.plasma_hz,
                              collision_ratio=measure.Antenna.collision_ratio)


def test_default_antenna_is_the_specification_antenna():
    antenna = channel.antenna_from(defaults(), env={})
    assert abs(antenna.impedance(1e6)) == pytest.approx(25.48e3, rel=1e-3)


def test_second_antenna_from_make_is_judged_on_its_own_model():
    env = {"SAIMP_C0": "6p", "SAIMP_PLASMA_HZ": "1.5e6", "SAIMP_COLLISION": "0.05"}
    antenna = channel.antenna_from(defaults(), env=env)
    assert antenna == measure.Antenna(6e-12, 1.5e6, 0.05)
    own = antenna.impedance(1e6)
    assert abs(own) != pytest.approx(abs(measure.Antenna().impedance(1e6)), rel=0.05)

    # a reading equal to this antenna's model is judged as exact, and one from the default antenna is not
    assert measure.error_pct(own, antenna.impedance(1e6)) == pytest.approx(0.0)
    assert abs(measure.error_pct(measure.Antenna().impedance(1e6), antenna.impedance(1e6))) > 5


def conditions(folder):
    header = folder / "header.spice"
    header.write_text("* test header\n.temp 27\n.param vdd=1.8\n")
    return channel_decks.Conditions(header=header, netlist=folder / "cells.spice", folder=folder,
                                    vdd=1.8, temp=27.0)


def test_bare_antenna_from_make_is_a_capacitor_in_the_deck(tmp_path):
    antenna = channel.antenna_from(defaults(), env={"SAIMP_PLASMA_HZ": "0"})
    assert antenna.bare
    lines = channel_decks.common(conditions(tmp_path), 1.8, 27.0, "antenna", antenna)
    names = [line.split()[0] for line in lines if line and not line.startswith(("*", "."))]
    assert "C0ANT" in names and "LANT" not in names and "RANT" not in names

    plasma = channel_decks.common(conditions(tmp_path), 1.8, 27.0, "antenna", measure.Antenna())
    assert any(line.startswith("LANT") for line in plasma)


@pytest.mark.parametrize("text", ["-6p", "nan", "six", "1e400"])
def test_bad_antenna_from_make_fails(text):
    with pytest.raises(ValueError):
        channel.antenna_from(defaults(), env={"SAIMP_C0": text})


def test_spice_numbers():
    assert channel.spice_number("6p") == pytest.approx(6e-12)
    assert channel.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert channel.spice_number("0.05") == pytest.approx(0.05)


def test_fire_follows_the_synchroniser_and_the_guard():
    fire_a, fire_b = channel_decks.fire_times()
    period = channel_decks.CLOCK_PERIOD
    cycles = (channel_decks.RECORD_CYCLES + channel_decks.GUARD_CYCLES + channel_decks.WAIT_CYCLES)
    assert fire_b - fire_a == pytest.approx(cycles * period)
    # the record of pass A ends at least 1 us before the next SEL edge
    record_end = fire_a + measure.RECORD_SECONDS
    next_sel = fire_a + (channel_decks.RECORD_CYCLES + channel_decks.GUARD_CYCLES) * period
    assert next_sel - record_end >= 1e-6 - 1e-12


@pytest.mark.parametrize("message", ["VVP: Unable to open input file.",
                                     "Warning: mismatched XSPICE/co-simulator input counts: 9/0."])
def test_cosimulator_messages_fail_the_run(tmp_path, message):
    deck = tmp_path / "Deck With Capitals.sp"
    deck.write_text(f"co-simulator message\n.control\necho \"{message}\"\n.endc\n.end\n")
    with pytest.raises(channel_decks.ChannelError, match="ngspice failed"):
        channel_decks.run(deck, tmp_path / "deck.log")



def operating_point(tmp_path, lines):
    deck = tmp_path / "antenna_op.sp"
    deck.write_text("antenna lines at the operating point\n"
                    "VANT ant 0 0.9\n" + "\n".join(lines) + "\n"
                    ".control\nop\nprint v(antx)\n.endc\n.end\n")
    return channel_decks.run(deck, tmp_path / "antenna_op.log")


def test_bare_capacitor_antenna_has_an_operating_point(tmp_path):
    bare = measure.Antenna(c0=3.3e-12, plasma_hz=0)
    log = operating_point(tmp_path, channel_decks.antenna_lines(bare))
    assert "v(antx)" in log


def test_bare_capacitor_without_its_leak_is_singular(tmp_path):
    bare = measure.Antenna(c0=3.3e-12, plasma_hz=0)
    lines = [line for line in channel_decks.antenna_lines(bare) if not line.startswith("RLEAK")]
    with pytest.raises(channel_decks.ChannelError, match="ngspice failed"):
        operating_point(tmp_path, lines)


@pytest.mark.parametrize("text, draws", [(".param MC_MM_SWITCH=0\n", False), (".param mc_mm_switch = 1\n", True)])
def test_mismatch_is_read_from_the_header(tmp_path, text, draws):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n" + text + ".temp 27\n")
    assert channel.draws_mismatch(header) is draws


def test_header_without_its_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(channel_decks.ChannelError, match="cannot tell"):
        channel.draws_mismatch(header)
