"""The played-back sequence against the controller's RTL"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import channel_decks  # noqa: E402

PINS = ["sel", "fire", "busy", "zero", "wide", *channel_decks.TRIM_PINS]


@pytest.fixture(scope="module")
def trace_binary(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed, so the RTL cannot be traced")
    binary = tmp_path_factory.mktemp("trace") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/saimp_ctrl.sv"),
                    str(ROOT / "tb/saimp_ctrl_trace_tb.sv")], check=True, capture_output=True, text=True)
    return binary


def rtl_edges(binary, code, wide):
    """Every change of the RTL's outputs, in seconds, per pin, with MODE high at START if wide."""
    print(f"tracing the RTL at code {code}, MODE {'high' if wide else 'low'}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+code={code}", f"+mode={int(wide)}",
                           "+stop_ns=200000"], check=True, capture_output=True, text=True)
    edges = {pin: [] for pin in PINS}
    for line in done.stdout.splitlines():
        found = re.match(r"([\d.]+) sel=(\S) trim=(\d+) fire=(\S) busy=(\S) zero=(\S) wide=(\S)$", line)
        if not found:
            continue
        time = float(found[1]) * 1e-9
        values = {"sel": found[2], "fire": found[4], "busy": found[5], "zero": found[6], "wide": found[7]}
        if "x" in values.values():
            continue
        levels = {pin: int(value) for pin, value in values.items()}
        levels |= {pin: (int(found[3]) >> bit) & 1 for bit, pin in enumerate(channel_decks.TRIM_PINS)}
        for pin, level in levels.items():
            if not edges[pin] or edges[pin][-1][1] != level:
                edges[pin].append((time, level))
    return edges


def changes(edges, after):
    """The edges after a time at which the level moves."""
    moved, level = [], None
    for time, value in edges:
        if value != level and time > after and level is not None:
            moved.append((time, value))
        level = value
    return moved


@pytest.mark.parametrize("wide", [False, True])
def test_played_back_sequence_is_the_rtl_sequence(trace_binary, wide):
    code = 21
    rtl = rtl_edges(trace_binary, code, wide)
    played = channel_decks.designed_levels(code, wide=wide)
    start = channel_decks.START_AT
    for pin in PINS:
        # the levels at START are the played-back sequence's first
        before = [level for time, level in rtl[pin] if time <= start]
        assert before and before[-1] == played[pin][0][1], pin
        want = changes(played[pin], 0.0)
        seen = changes(rtl[pin], start)
        assert len(seen) == len(want), (pin, seen, want)
        for (t_seen, l_seen), (t_want, l_want) in zip(seen, want):
            assert l_seen == l_want, pin
            assert abs(t_seen - t_want) < 1e-9, (pin, t_seen, t_want)


@pytest.mark.parametrize("wide", [False, True])
def test_rtl_fires_at_the_designed_times(trace_binary, wide):
    rises = [time for time, level in changes(rtl_edges(trace_binary, 21, wide)["fire"], 0.0) if level]
    designed = channel_decks.fire_times()
    print("FIRE rises at " + ", ".join(f"{time * 1e6:.4f} us" for time in rises))
    assert len(rises) == len(designed) == 2
    for seen, want in zip(rises, designed):
        assert abs(seen - want) < 1e-9


def test_a_sequence_one_clock_late_is_caught(trace_binary):
    rtl = rtl_edges(trace_binary, 21, False)
    played = channel_decks.designed_levels(21)
    late = [(time + channel_decks.CLOCK_PERIOD, level) for time, level in changes(played["fire"], 0.0)]
    seen = changes(rtl["fire"], channel_decks.START_AT)
    assert any(abs(a[0] - b[0]) > 1e-9 for a, b in zip(seen, late))
