"""Word clock generator bench: windows, wclk periods and rate pin on synthetic waveforms"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "wclkgen.py"

specification = importlib.util.spec_from_file_location("wclkgen_bench", BENCH)
wclkgen_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(wclkgen_bench)

VDD = 1.8
LEVEL = VDD / 2
STEP = 5e-12
RAMP = 40e-12
CLOCK_DELAY = 200e-12
SELECT_DELAY = 250e-12
SLOW_PERIOD = 2e-9
FAST_PERIOD = 4e-9 / 3


def ramps(t, changes, start=0.0):
    """Waveform that starts at start and ramps to each (time, level) change in RAMP"""
    times, levels = [t[0]], [start]
    for when, level in changes:
        times += [when - RAMP / 2, when + RAMP / 2]
        levels += [levels[-1], level]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def clock(t, sources, period_of):
    """ck0 at the pin: high for half of each cycle, CLOCK_DELAY after each source edge"""
    changes = []
    for source in sources:
        changes += [(source + CLOCK_DELAY, VDD), (source + CLOCK_DELAY + period_of(source) / 2, 0.0)]
    return ramps(t, changes)


def selects(t, edges, windows):
    """Six select lines holding windows[j]'s lines from SELECT_DELAY after edge j"""
    lines = []
    for line in range(6):
        changes = []
        level = 0.0
        for edge, high in zip(edges, windows):
            wanted = VDD if line in high else 0.0
            if wanted != level:
                changes.append((edge + SELECT_DELAY, wanted))
                level = wanted
        lines.append(ramps(t, changes))
    return lines


def word_clock(t, edges, cycles, offset=0):
    """wclk toggling every cycles / 2 ck0 edges, from edge offset"""
    half = cycles // 2
    changes = [(edges[n] + 300e-12, VDD if (n - offset) // half % 2 else 0.0)
               for n in range(offset, len(edges), half)]
    return ramps(t, changes, start=VDD)


def sequence(count, length, first=0):
    return [(first + n) % length for n in range(count)]


class Synthetic:
    """A run of count ck0 cycles at one period, with windows holding the given lines"""

    def __init__(self, windows, period=SLOW_PERIOD, cycles=4):
        self.period = period
        self.sources = period * (1 + np.arange(len(windows) + 1))
        self.t = np.arange(0.0, self.sources[-1] + period + STEP / 2, STEP)
        self.ck0 = clock(self.t, self.sources, lambda _: period)
        self.edges = self.sources + CLOCK_DELAY
        self.lines = selects(self.t, self.edges, [set(window) for window in windows] + [set()])
        self.wclk = word_clock(self.t, self.edges, cycles)

    def windows(self, rate, exempt=0, changing=None):
        """Windows at rate, or labelled with a change of rate from window changing on"""
        edges = wclkgen_bench.clock_edges(self.t, self.ck0, LEVEL, self.sources)
        rates = [rate] * len(edges)
        if changing is not None:
            old, new = rate.split(">")
            rates = [old] * changing + [rate] * (len(edges) - changing)
        return wclkgen_bench.select_windows(self.t, self.lines, LEVEL, edges, rates, exempt)


def bad(windows, exempt=0):
    return [window.index for window in windows[exempt:] if window.problems]


# Select windows
@pytest.mark.parametrize("rate, length, period", [("2g", 4, SLOW_PERIOD), ("3g", 6, FAST_PERIOD)])
def test_correct_sequence_passes(rate, length, period):
    run = Synthetic([[line] for line in sequence(13, length)], period=period, cycles=length)
    windows = run.windows(rate)
    assert len(windows) == 13
    assert bad(windows) == []
    assert [window.high for window in windows] == [(line,) for line in sequence(13, length)]

    # Each line is high one ck0 period, as both its edges lag by the same delay
    assert all(window.length == pytest.approx(period, abs=2e-12) for window in windows[:-1])


def test_swapped_windows_fail():
    order = sequence(12, 4)
    order[5], order[6] = order[6], order[5]
    windows = Synthetic([[line] for line in order]).windows("2g")

    # sel2 after sel0, sel1 after sel2, and sel3 after sel1
    assert bad(windows) == [5, 6, 7]
    assert "sel2 follows sel0" in windows[5].problems


def test_three_gigabit_order_fails_at_two_gigabit():
    windows = Synthetic([[line] for line in sequence(12, 6)]).windows("2g")
    assert bad(windows) == [4, 5, 6, 10, 11]
    assert "sel4 high at 2 Gb/s" in windows[4].problems
    assert "sel0 follows sel3" in Synthetic([[line] for line in sequence(8, 4)]).windows("3g")[4].problems


# Rate changes at a word boundary
def test_change_at_the_next_word_passes():
    order = sequence(6, 4) + sequence(9, 6, first=2)
    windows = Synthetic([[line] for line in order]).windows("2g>3g", changing=2)
    assert bad(windows) == []

    # Windows 2 to 4 wait for the next word, which opens in window 4 and runs at 3 Gb/s
    assert [window.handover for window in windows[:8]] == [False] * 2 + [True] * 3 + [False] * 3
    assert [window.rate for window in windows[:8]] == ["2g"] * 5 + ["3g"] * 3

    order = sequence(9, 6) + sequence(6, 4, first=3)
    assert bad(Synthetic([[line] for line in order]).windows("3g>2g", changing=3)) == []


def test_change_inside_a_word_fails():
    # 2 to 3 Gb/s in the second window of a word skips sel2
    order = sequence(6, 4) + sequence(9, 6, first=3)
    windows = Synthetic([[line] for line in order]).windows("2g>3g", changing=2)
    assert bad(windows) == [6]
    assert "sel3 follows sel1" in windows[6].problems

    # 3 to 2 Gb/s in the third window of a word repeats sel2
    order = sequence(9, 6) + sequence(6, 4, first=2)
    windows = Synthetic([[line] for line in order]).windows("3g>2g", changing=3)
    assert "sel2 follows sel2" in windows[9].problems


def test_change_a_word_late_fails():
    order = sequence(12, 4) + sequence(4, 6, first=4)
    windows = Synthetic([[line] for line in order]).windows("2g>3g", changing=2)
    assert bad(windows) == [8]
    assert "sel0 follows sel3" in windows[8].problems


def test_no_word_at_the_new_rate_fails():
    # sel0 never opens after the handover starts, so every window stays at the old rate
    order = sequence(7, 4) + [3, 1, 2, 3, 1]
    windows = Synthetic([[line] for line in order]).windows("2g>3g", changing=5)
    assert all(window.handover for window in windows[5:])
    run = wclkgen_bench.up_run(4, "011")
    result = wclkgen_bench.Result(run, windows, np.array([8e-9]), [])
    assert result.first_word() is None
    assert result.missing_word == 1 and result.failures == len(result.wrong()) + 1
    assert result.handover_failures == result.failures


def test_two_lines_high_fail_unless_exempt():
    order = [[line] for line in sequence(9, 4)]
    order[0] = [0, 3]
    run = Synthetic(order)
    assert bad(run.windows("2g", exempt=0)) == [0]
    assert "2 lines high" in run.windows("2g", exempt=0)[0].problems
    assert bad(run.windows("2g", exempt=1), exempt=1) == []

    # The window after an exempt one may keep its line; a checked one may not
    run = Synthetic([[0, 3]] + [[line] for line in sequence(8, 4)])
    assert bad(run.windows("2g", exempt=1), exempt=1) == []
    order = [[line] for line in sequence(9, 4)]
    order[4] = [3]
    assert bad(Synthetic(order).windows("2g", exempt=1), exempt=1) == [4, 5]


def test_two_lines_high_later_fail():
    order = [[line] for line in sequence(9, 4)]
    order[6] = [2, 3]
    windows = Synthetic(order).windows("2g", exempt=1)
    assert bad(windows, exempt=1) == [6]


def test_no_line_high_fails():
    order = [[line] for line in sequence(9, 4)]
    order[3] = []
    windows = Synthetic(order).windows("2g")
    assert bad(windows) == [3]
    assert "0 lines high" in windows[3].problems


def test_half_window_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])

    # Close sel1 in the middle of window 5 instead of on the next edge
    middle = run.edges[5] + 0.6 * run.period
    run.lines[1] = ramps(run.t, [(run.edges[1] + SELECT_DELAY, VDD), (run.edges[2] + SELECT_DELAY, 0.0),
                                 (run.edges[5] + SELECT_DELAY, VDD), (middle, 0.0)])
    windows = run.windows("2g")
    assert 5 in bad(windows)
    assert any("outside the handover" in problem for problem in windows[5].problems)


def test_long_window_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])

    # Close sel2 half a period late, so window 6 starts with two lines
    late = run.edges[7] + run.period / 2 + 100e-12
    run.lines[2] = ramps(run.t, [(run.edges[2] + SELECT_DELAY, VDD), (run.edges[3] + SELECT_DELAY, 0.0),
                                 (run.edges[6] + SELECT_DELAY, VDD), (late, 0.0)])
    assert bad(run.windows("2g")) == [7]


def test_glitch_in_handover_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])
    edge = run.edges[4] + 100e-12
    run.lines[2] = run.lines[2] + ramps(run.t, [(edge, VDD), (edge + 150e-12, 0.0)])
    windows = run.windows("2g")
    assert bad(windows) == [4]
    assert "sel2 moves 2 times in the handover" in windows[4].problems


# wclk periods
def test_word_clock_periods_known_answer():
    run = Synthetic([[line] for line in sequence(13, 4)])
    periods, problems = wclkgen_bench.wclk_periods(run.t, run.wclk, LEVEL)
    assert problems == []
    assert periods.size == 5
    assert periods == pytest.approx(8e-9, abs=1e-12)


def test_word_clock_at_twice_the_rate_fails():
    run = Synthetic([[line] for line in sequence(13, 4)])
    periods, problems = wclkgen_bench.wclk_periods(run.t, word_clock(run.t, run.edges, 2), LEVEL)
    assert periods == pytest.approx(4e-9, abs=1e-12)
    assert len(problems) == periods.size


def test_one_short_word_clock_period_fails():
    # Divide by six at 3 Gb/s, then once by four: a high time of two cycles and a low time of two
    run = Synthetic([[line] for line in sequence(20, 6)], period=FAST_PERIOD, cycles=6)
    toggles = [0, 3, 6, 9, 11, 13, 16, 19]
    wclk = ramps(run.t, [(run.edges[n] + 300e-12, VDD if k % 2 else 0.0) for k, n in enumerate(toggles)], VDD)
    periods, problems = wclkgen_bench.wclk_periods(run.t, wclk, LEVEL)
    assert min(periods) == pytest.approx(4 * FAST_PERIOD, abs=1e-12)
    assert problems == ["wclk period 5.333 ns", "wclk period 6.667 ns", "wclk period 6.667 ns"]


def test_stopped_word_clock_fails():
    run = Synthetic([[line] for line in sequence(13, 4)])
    _, problems = wclkgen_bench.wclk_periods(run.t, np.full(run.t.size, VDD), LEVEL)
    assert problems == ["wclk stopped: 0 rising and 0 falling edges"]


# Edges and files that can't be read
def test_missing_clock_edge_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])
    sources = list(run.sources)
    ck0 = clock(run.t, sources[:4] + sources[5:], lambda _: run.period)
    with pytest.raises(wclkgen_bench.WclkgenError, match="ck0 edge 4"):
        wclkgen_bench.clock_edges(run.t, ck0, LEVEL, run.sources)


def test_extra_clock_edge_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])
    ck0 = run.ck0 + ramps(run.t, [(run.sources[3] + 1.5e-9, VDD), (run.sources[3] + 1.7e-9, 0.0)])
    with pytest.raises(wclkgen_bench.WclkgenError, match="rises 11 times"):
        wclkgen_bench.clock_edges(run.t, np.minimum(ck0, VDD), LEVEL, run.sources)


def test_run_ending_before_last_handover_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])
    edges = wclkgen_bench.clock_edges(run.t, run.ck0, LEVEL, run.sources)
    cut = run.t < edges[-1] + 300e-12
    with pytest.raises(wclkgen_bench.WclkgenError, match="before the last handover"):
        wclkgen_bench.select_windows(run.t[cut], [line[cut] for line in run.lines], LEVEL, edges,
                                     ["2g"] * len(edges))


@pytest.mark.parametrize("text", [b"", b"Title: x\nDate: y\nPlotname garbled\n",
                                  b"Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\n"
                                  b"No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(ckr0)\tvoltage\n"
                                  b"Values:\n0\t0.0\n\t0.1\n1\tnan-ish\n"])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "wclkgen.raw"
    path.write_bytes(text)
    with pytest.raises(wclkgen_bench.WclkgenError):
        wclkgen_bench.read(path, wclkgen_bench.start_run(wclkgen_bench.SLOW, "010"))


def test_raw_file_without_a_vector_fails(tmp_path):
    path = tmp_path / "wclkgen.raw"
    path.write_bytes(b"Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                     b"No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(ckr0)\tvoltage\n"
                     b"Values:\n0\t0.0\n\t0.0\n1\t3e-8\n\t1.8\n")
    with pytest.raises(wclkgen_bench.WclkgenError, match="no vector 'v\\(wclk\\)'"):
        wclkgen_bench.read(path, wclkgen_bench.start_run(wclkgen_bench.SLOW, "010"))


# Rate pin alignment
def rate_waveforms(t, moved, caught):
    return ramps(t, [(moved, VDD)]), ramps(t, [(caught, VDD)])


def test_rate_pin_caught_on_the_next_edge():
    run = Synthetic([[line] for line in sequence(9, 4)])
    rate, meta = rate_waveforms(run.t, run.edges[4] + 150e-12, run.edges[5] + 120e-12)
    moved, gap = wclkgen_bench.rate_alignment(run.t, rate, meta, LEVEL, run.edges, 4, falling=False)
    assert moved == pytest.approx(run.edges[4] + 150e-12, abs=1e-12)
    assert gap == pytest.approx(150e-12, abs=1e-12)


@pytest.mark.parametrize("moved, caught", [(-50e-12, 0.12e-9), (150e-12, -1.88e-9), (150e-12, 2.12e-9)])
def test_rate_pin_off_its_edge_fails(moved, caught):
    # Before its ck0 edge, caught on that edge, or caught an edge late
    run = Synthetic([[line] for line in sequence(9, 4)])
    rate, meta = rate_waveforms(run.t, run.edges[4] + moved, run.edges[5] + caught)
    with pytest.raises(wclkgen_bench.WclkgenError):
        wclkgen_bench.rate_alignment(run.t, rate, meta, LEVEL, run.edges, 4, falling=False)


def test_rate_pin_in_the_wrong_direction_fails():
    run = Synthetic([[line] for line in sequence(9, 4)])
    rate, meta = rate_waveforms(run.t, run.edges[4] + 150e-12, run.edges[5] + 120e-12)
    with pytest.raises(wclkgen_bench.WclkgenError, match="falling"):
        wclkgen_bench.rate_alignment(run.t, rate, meta, LEVEL, run.edges, 4, falling=True)


def test_window_rates_around_the_rate_pin():
    edges = np.arange(10) * 2e-9
    rates = wclkgen_bench.window_rates(edges, "2g", "3g", rate_pin=7e-9)
    assert rates == ["2g"] * 5 + ["2g>3g"] * 5
    assert wclkgen_bench.window_rates(edges, "3g", "3g") == ["3g"] * 10


# Least wait and the runs' schedules
def result_of(wait, state, steady, handover=0):
    """A change up with steady failures outside the handover and handover ones in it"""
    windows = [wclkgen_bench.Window(0, 0.0, 1.0, "2g", (0,))]
    windows += [wclkgen_bench.Window(1, 0.0, 1.0, "2g", (1,), problems=["x"], handover=True)] * handover
    windows += [wclkgen_bench.Window(2, 0.0, 1.0, "2g", (0,), handover=True)]
    windows += [wclkgen_bench.Window(3, 0.0, 1.0, "3g", (0,), problems=["x"])] * steady
    return wclkgen_bench.Result(wclkgen_bench.up_run(wait, state), windows, np.array([8e-9]), [])


@pytest.mark.parametrize("outcome, least", [({0: 3, 1: 1, 2: 0, 3: 0, 4: 0}, 2),
                                            ({0: 0, 1: 0, 2: 0, 3: 0, 4: 0}, 0),
                                            ({0: 0, 1: 4, 2: 0, 3: 0, 4: 0}, 2),
                                            ({0: 2, 1: 0, 2: 0, 3: 1, 4: 0}, 4),
                                            ({0: 2, 1: 2, 2: 2, 3: 2, 4: 1}, None)])
def test_least_wait(outcome, least):
    results = [result_of(wait, "011", failures) for wait, failures in outcome.items()]
    assert wclkgen_bench.least_wait(results) == least
    assert wclkgen_bench.least_wait(results[::-1]) == least


def test_least_wait_takes_the_worst_state_and_leaves_the_handover_apart():
    results = [result_of(wait, state, 0, handover=1 if state in ("100", "110") else 0)
               for wait in (2, 3, 4) for state in wclkgen_bench.NEXT["2g"]]
    assert wclkgen_bench.least_wait(results) == 2
    results.append(result_of(2, "001", 1))
    assert wclkgen_bench.least_wait(results) == 3
    assert wclkgen_bench.least_wait(results[::-1]) == 3
    assert results[0].failures == 0 and results[2].failures == 1 and results[2].handover_failures == 1


def test_only_the_host_wait_counts():
    assert [wclkgen_bench.up_run(wait, "011").counted for wait in range(8)] == [False] * 6 + [True, False]
    runs = wclkgen_bench.plan()
    assert all(run.counted for run in runs)
    assert len(runs) == 4 + 4 + 6


@pytest.mark.parametrize("state", ["011", "001", "100", "110"])
def test_up_run_schedule(state):
    run = wclkgen_bench.up_run(4, state)
    starts, periods = run.schedule.starts, run.schedule.periods

    # 2 ns cycles from edge 0 at 2 ns, rate3g 300 ps after edge 1, 750 MHz from edge 5
    assert starts[:6] == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9])
    assert run.rate_time() == pytest.approx(4.3e-9)
    assert periods[4] == pytest.approx(SLOW_PERIOD) and periods[5] == pytest.approx(FAST_PERIOD)
    assert starts[5] - run.rate_time() == pytest.approx(4 * SLOW_PERIOD - wclkgen_bench.RATE_LAG)

    # The counter enters the named state on edge 3, the first that can open a 3 Gb/s word
    assert "".join(map(str, run.state)) == state


@pytest.mark.parametrize("state, start", [("000", "100"), ("011", "001"), ("001", "000")])
def test_down_run_starts_five_edges_before_its_state(state, start):
    run = wclkgen_bench.down_run(state)
    assert "".join(map(str, run.state)) == start
    follow = wclkgen_bench.NEXT["3g"]
    reached = start
    for _ in range(5):
        reached = follow[reached]
    assert reached == state
    assert run.schedule.periods[:3] == pytest.approx([FAST_PERIOD, FAST_PERIOD, SLOW_PERIOD])
    assert run.rate_time() == pytest.approx(run.schedule.starts[2] + wclkgen_bench.RATE_LAG)


def test_phases_stay_in_order_through_a_rate_change():
    for run in (wclkgen_bench.up_run(2, "110"), wclkgen_bench.down_run("111")):
        for phase in range(4):
            rises, falls = run.schedule.phase_edges(phase)
            times = np.ravel(np.column_stack([rises, falls]))
            assert np.all(np.diff(times) >= 4 * FAST_PERIOD / 16)

        # ck90 rises a quarter period after ck0 in every cycle
        rises, _ = run.schedule.phase_edges(1)
        assert rises - run.schedule.starts == pytest.approx(run.schedule.periods / 4)


def test_deck_starts_the_illegal_state(tmp_path):
    setting = wclkgen_bench.blocks.Setting("tt", tmp_path, tmp_path / "header.spice", [tmp_path / "cells.spice"],
                                           1.8, 27.0)
    text = wclkgen_bench.deck(wclkgen_bench.start_run(wclkgen_bench.FAST, "101"), setting)
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(ic) == 1

    # Slave nodes hold the complement of q: A = 1, B = 0, C = 1, rate high, select lines low
    assert "v(xwclkgen.xflopa.slave)=0 " in ic[0] and "v(xwclkgen.xflopb.slave)=1.8 " in ic[0]
    assert "v(xwclkgen.xflopc.slave)=0 " in ic[0] and "v(xwclkgen.xsync2.slave)=0 " in ic[0]
    assert "v(xwclkgen.xsel5.slave)=0" in ic[0]
    assert "vrate ratesrc 0 PWL(0.0p 1.8)" in text
