"""Word framing of the sym launch"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jurtex import framing, rates  # noqa: E402

RATE = rates.RATE_2G
LATENCY = 420e-12
VDD = 1.8


def square(rising, falling, stop, step=1e-12, edge=40e-12):
    """A clock that crosses VDD / 2 upwards at each rising time and downwards at each falling time"""
    events = sorted([(when, 1) for when in rising] + [(when, 0) for when in falling])
    times, levels = [0.0], [0.0]
    for when, level in events:
        times += [when - edge / 2, when + edge / 2]
        levels += [levels[-1], float(level)]
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, levels) * VDD


def wclk(words=6, latency=LATENCY, late=None):
    """wclk rising latency after each window's ck0 edge and falling half a word later"""
    windows = RATE.first_window() + rates.WORD * np.arange(-1, words)
    rising = windows + latency
    falling = rising - rates.WORD / 2
    if late is not None:
        rising = rising.copy()
        rising[late[0]] += late[1]
    return rising, falling


def framing_of(rising, falling, buffer=None):
    return framing.Framing(RATE, np.asarray(rising), np.asarray(falling),
                           buffer or {"rise": 130e-12, "fall": 160e-12})


def test_launch_edges_follow_wclk_and_groups_split_by_edge():
    rising, falling = wclk()
    found = framing_of(rising, falling)
    assert found.latency() == pytest.approx(LATENCY)
    times = framing.launch_times(found, {"fall": 2.0e-9, "rise": 1.0e-9}, RATE, 3)
    window = RATE.first_window() + rates.WORD
    assert times[1, 0] == pytest.approx(window - rates.WORD / 2 + LATENCY + 2.0e-9)
    assert times[1, 7] == pytest.approx(times[1, 0])
    assert times[1, 8] == pytest.approx(window + LATENCY + 1.0e-9)
    assert times[1, 15] == pytest.approx(times[1, 8])


def test_a_missing_edge_fails():
    rising, falling = wclk()
    found = framing_of(np.delete(rising, 2), falling)
    with pytest.raises(framing.FramingError, match="0 candidates"):
        found.launch_edge(1, "rise")


def test_crossings_find_both_directions():
    rising, falling = wclk(words=3)
    t, v = square(rising, falling, RATE.first_window() + 3 * rates.WORD)
    up, down = framing.crossings(t, v, VDD / 2)
    assert np.allclose(up, rising[rising < t[-1]], atol=1e-12)
    assert np.allclose(down, falling[(falling > 0) & (falling < t[-1])], atol=1e-12)


def test_garbled_waveforms_fail():
    with pytest.raises(framing.FramingError):
        framing.crossings([0.0, 1.0], [0.0], VDD / 2)
    with pytest.raises(framing.FramingError):
        framing.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], VDD / 2)
    with pytest.raises(framing.FramingError):
        framing.crossings([0.0, 1.0], [0.0, float("nan")], VDD / 2)


def test_unreadable_run_output_fails(tmp_path):
    with pytest.raises(framing.FramingError, match="can't be read"):
        framing.read(tmp_path / "missing.txt")
    path = tmp_path / "framing.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(framing.FramingError, match="columns"):
        framing.read(path)


def test_edges_continue_a_word_apart_and_a_stray_spacing_fails():
    rising, _ = wclk(words=3)
    continued = framing.periodic(rising, rising[-1] + 3.5 * rates.WORD, "rising")
    assert continued.size == rising.size + 3
    assert np.allclose(np.diff(continued[1:]), rates.WORD)
    stray = rising.copy()
    stray[-1] += 5e-12
    with pytest.raises(framing.FramingError, match="not one word"):
        framing.periodic(stray, stray[-1] + rates.WORD, "rising")


def test_buffer_delay_is_timed_in_each_direction():
    times = [10e-9, 18e-9, 26e-9, 34e-9]
    rising = [times[0] + 130e-12, times[2] + 135e-12]
    falling = [times[1] + 160e-12, times[3] + 150e-12]
    t, v = square(rising, falling, 42e-9)
    delays = framing.buffer_delays(t, v, VDD, times)
    assert delays["rise"] == pytest.approx(135e-12, abs=1e-12)
    assert delays["fall"] == pytest.approx(160e-12, abs=1e-12)

    # Swap the directions: the later of each still wins
    t, v = square([times[0] + 135e-12, times[2] + 130e-12], [times[1] + 150e-12, times[3] + 160e-12], 42e-9)
    delays = framing.buffer_delays(t, v, VDD, times)
    assert delays["rise"] == pytest.approx(135e-12, abs=1e-12)
    assert delays["fall"] == pytest.approx(160e-12, abs=1e-12)


def test_sources_start_early_by_their_own_direction():
    rising, falling = wclk()
    found = framing_of(rising, falling)
    lines = framing.buffered("sym0", "sym0", [0, 1, 1, 0], [10e-9, 18e-9, 26e-9], found, VDD)
    assert "9870.0p 0" in lines[0] and "25840.0p 1.8" in lines[0]
    assert lines[1].endswith("sym0 sky130_fd_sc_hd__buf_2")
    with pytest.raises(framing.FramingError):
        framing.buffered("sym0", "sym0", [0, 1], [10e-9, 18e-9], found, VDD)


def test_a_port_off_its_launch_fails():
    launches = [10e-9, 18e-9]
    t, v = square([launches[0] + 5e-12], [launches[1] - 8e-12], 26e-9)
    assert framing.check_port(t, v, VDD, [0, 1, 0], launches, "sym0") == pytest.approx(8e-12, abs=1e-12)
    t, v = square([launches[0] + 25e-12], [launches[1]], 26e-9)
    with pytest.raises(framing.FramingError, match=r"\+25"):
        framing.check_port(t, v, VDD, [0, 1, 0], launches, "sym0")
    t, v = square([launches[0]], [], 26e-9)
    with pytest.raises(framing.FramingError, match="0 times"):
        framing.check_port(t, v, VDD, [0, 1, 0], launches, "sym0")


def test_the_runs_wclk_is_checked_against_the_assumed_one():
    rising, falling = wclk(words=4)
    found = framing_of(rising, falling)
    stop = RATE.first_window() + 4 * rates.WORD
    t, v = square(rising, falling, stop)
    assert framing.check(found, t, v, VDD, 3) < 1e-12

    # A wclk 15 ps late passes, 30 ps late fails, whichever word it is
    for late, passes in ((15e-12, True), (30e-12, False), (-30e-12, False)):
        t, v = square(*wclk(words=4, late=(2, late)), stop)
        if passes:
            assert framing.check(found, t, v, VDD, 3) == pytest.approx(abs(late), abs=1e-12)
        else:
            with pytest.raises(framing.FramingError, match="from the assumed one"):
                framing.check(found, t, v, VDD, 3)

    # A run that loses an edge fails
    t, v = square(np.delete(rising, 2), falling, stop)
    with pytest.raises(framing.FramingError, match="the run's wclk"):
        framing.check(found, t, v, VDD, 3)
