#!/usr/bin/env python3
"""Word clock generator bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import blocks, rates, rawfile, spice  # noqa: E402

SLOW = rates.RATE_2G
FAST = rates.RATE_3G
WORD = rates.WORD
EDGE = 60e-12
SOURCE_OHMS = 50
MAX_STEP = 20e-12
LINES = 6
CELLS = ["clkbuf", "dff", "wclkgen", "codereg"]
BENCH_CELLS = ["sky130_fd_sc_hd__buf_2"]

# Counter states (A, B, C) that neither sequence holds, and each rate's sequence
ILLEGAL = {"010": (0, 1, 0), "101": (1, 0, 1)}
NEXT = {"2g": {"011": "001", "001": "100", "100": "110", "110": "011"},
        "3g": {"000": "100", "100": "110", "110": "111", "111": "011", "011": "001", "001": "000"}}

# ck0 periods that the host waits after raising rate3g before it speeds the phases up
HOST_WAIT = 6
LONGEST_WAIT = 8

# The host raises or lowers rate3g this long after a ck0 edge at the sources. It reaches the
# synchroniser after that edge has passed clkbuf at every corner, so the first rank takes it
# only on the next edge, the longest latency. The bench checks that it missed the edge.
RATE_LAG = 300e-12

# A ck0 edge reaches wclkgen's pin within this time of its source edge, or the run is broken
CLOCK_DELAY_LIMIT = 1e-9

# Tolerances. The phases are exact, so a wrong count moves a wclk edge by a whole ck0 period
# (1.333 ns at least); the period tolerance only covers the delay's change from edge to edge.
WCLK_PERIOD = WORD
PERIOD_TOLERANCE = 20e-12
LENGTH_TOLERANCE = 50e-12

# The synchroniser's first rank takes rate3g on the first ck0 edge after it. The second rank
# takes the first only on an edge that opens sel0, from the second edge after the pin on, so
# the first word at the new rate opens on that edge or up to a word of the old rate later.
# Every window up to that sel0 window follows the old rate, and every later one the new rate.
HANDOVER_EDGES = 2

# Legal successor of each select line at each rate; at 2 Gb/s sel4 and sel5 never open
SUCCESSOR = {"2g": {0: 1, 1: 2, 2: 3, 3: 0}, "3g": {0: 1, 1: 2, 2: 3, 3: 4, 4: 5, 5: 0}}


class WclkgenError(Exception):
    pass


def report(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


# Phase schedule


@dataclass
class Schedule:
    """ck0 cycles at the sources: each cycle's rising edge and its period"""

    starts: np.ndarray
    periods: np.ndarray

    @classmethod
    def of(cls, first, segments):
        """Cycles from the first edge on, segments given as (rate, count) in order"""
        starts, periods = [], []
        time = first
        for rate, count in segments:
            for _ in range(count):
                starts.append(time)
                periods.append(rate.period)
                time += rate.period
        return cls(np.array(starts), np.array(periods))

    @property
    def end(self):
        return float(self.starts[-1] + self.periods[-1])

    def phase_edges(self, phase):
        """Rising and falling times of phase 0 to 3 (ck0 to ck270), a quarter period apart

        Each cycle keeps its own period, so a change of rate moves the phases together at a
        ck0 edge with no runt pulse.
        """
        rises = self.starts + phase * self.periods / 4
        return rises, rises + self.periods / 2


def phase_source(name, node, rises, falls, vdd):
    """PWL source with 60 ps edges centred on the given times, low before the first"""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd),
                   (fall + EDGE / 2, 0.0)]
    return f"v{name} {node} 0 {pwl(points)}"


def pwl(points):
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WclkgenError("source points do not increase in time")
    return "PWL(" + " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points) + ")"


# Runs


@dataclass
class Run:
    """One transient: the phases, the rate pin, the counter's start and what is checked"""

    name: str
    title: str
    schedule: Schedule
    start_rate: str
    state: tuple
    rate_edge: int = None
    exempt: int = 0
    counted: bool = True
    wait: int = None

    @property
    def end_rate(self):
        if self.rate_edge is None:
            return self.start_rate
        return "3g" if self.start_rate == "2g" else "2g"

    def stop(self):
        """End of the run: a period after the last ck0 edge, past its handover"""
        return self.schedule.end

    def rate_time(self):
        """Host's rate pin edge, RATE_LAG after its ck0 edge at the sources"""
        return float(self.schedule.starts[self.rate_edge]) + RATE_LAG


def start_run(rate, name):
    """From an illegal state at one rate; one exempt window, then two words and two windows"""
    cycles = 1 + 2 * rate.edges_per_word + 2
    schedule = Schedule.of(rate.period, [(rate, cycles)])
    return Run(f"start_{rate.name}_{name}", f"from state {name} at {rate.bit_rate / 1e9:g} Gb/s",
               schedule, rate.name, ILLEGAL[name], exempt=1)


def up_run(wait, state):
    """2 to 3 Gb/s: rate3g raised, the phases at 750 MHz wait periods later

    rate3g follows ck0 edge 1 by RATE_LAG, and the counter enters state on edge 3, the
    first that can open a word at the new rate. The first 750 MHz period starts on edge
    1 + wait, so the host has waited RATE_LAG less than wait periods. The 750 MHz part holds
    the handover's edges, a 2 Gb/s word and a word and a half at 3 Gb/s.
    """
    fast = HANDOVER_EDGES + SLOW.edges_per_word + FAST.edges_per_word * 3 // 2 + 2
    schedule = Schedule.of(SLOW.period, [(SLOW, 1 + wait), (FAST, fast)])
    return Run(f"up_wait{wait}_{state}", f"2 to 3 Gb/s in state {state}, phases {wait} periods after rate3g",
               schedule, "2g", starting(state, "2g", 1), rate_edge=1, counted=(wait == HOST_WAIT),
               wait=wait)


def down_run(state):
    """3 to 2 Gb/s: the phases to 500 MHz on edge 2, then rate3g lowered after that edge

    Slowing the phases first keeps wclk at or below 125 MHz: until the counter takes rate3g
    low at a word boundary it divides the 500 MHz phases by six. The counter enters state on
    edge 4, the first that can open a word at the new rate. The 500 MHz part holds the
    handover's edges, a 3 Gb/s word and a word and a half at 2 Gb/s.
    """
    slow = HANDOVER_EDGES + FAST.edges_per_word + SLOW.edges_per_word * 3 // 2 + 2
    schedule = Schedule.of(FAST.period, [(FAST, 2), (SLOW, slow)])
    return Run(f"down_{state}", f"3 to 2 Gb/s in state {state}, phases first, rate3g on the next edge",
               schedule, "3g", starting(state, "3g", 2), rate_edge=2)


def starting(state, rate, rate_edge):
    """Start that brings the counter to state on the first edge that can open a new rate's word

    rate3g follows ck0 edge rate_edge, and the second rank can first take it on the second
    edge after it. In state 001 that edge opens a word, which is the first at the new rate.
    """
    steps = rate_edge + HANDOVER_EDGES + 1
    cycle = NEXT[rate]
    for _ in range((len(cycle) - steps % len(cycle)) % len(cycle)):
        state = cycle[state]
    return tuple(int(bit) for bit in state)


def plan(wait=HOST_WAIT):
    """Both illegal starts at both rates, the change up at the host's wait and the change down"""
    runs = [start_run(rate, name) for rate in (SLOW, FAST) for name in ILLEGAL]
    runs += [up_run(wait, state) for state in NEXT["2g"]]
    runs += [down_run(state) for state in NEXT["3g"]]
    return runs


# Decks


def deck(run, setting):
    """Deck of one run: clkbuf and wclkgen on the lane's phase sources and loads"""
    vdd = setting.vdd
    lines = [f"Word clock generator, {run.title}", f".include {setting.header}", f".temp {setting.temp:g}"]
    lines += [f".include {path}" for path in setting.netlists]
    lines += [".include bench_cells.spice", "",
              "* supplies",
              f"vlane vdd 0 {vdd}",
              f"vbench vdd_bench 0 {vdd}",
              "",
              "* phases through 50 ohm with 60 ps edges"]
    for phase in range(4):
        rises, falls = run.schedule.phase_edges(phase)
        lines.append(phase_source(f"ck{90 * phase}", f"cksrc{90 * phase}", rises, falls, vdd))
        lines.append(f"rck{90 * phase} cksrc{90 * phase} ck{90 * phase}_in {SOURCE_OHMS}")

    # Drive the rate pin from a kit buffer standing for the host's pin
    start = vdd if run.start_rate == "3g" else 0.0
    points = [(0.0, start)]
    if run.rate_edge is not None:
        when = run.rate_time()
        points += [(when - EDGE / 2, start), (when + EDGE / 2, vdd - start)]
    lines += ["", "* rate pin as the host drives it",
              f"vrate ratesrc 0 {pwl(points)}",
              "xratebuf ratesrc 0 0 vdd_bench vdd_bench rate3g sky130_fd_sc_hd__buf_2"]

    # Start the synchroniser at the rate, the counter in its state and every select line low
    settled = 1 if run.start_rate == "3g" else 0
    slaves = {"xsync1": 1 - settled, "xsync2": 1 - settled}
    slaves.update({flop: 1 - bit for flop, bit in zip(("xflopa", "xflopb", "xflopc"), run.state)})
    slaves.update({f"xsel{line}": 0 for line in range(LINES)})
    nodes = " ".join(f"v(xwclkgen.{flop}.slave)={level * vdd:g}" for flop, level in slaves.items())

    lines += ["", "* clkbuf and wclkgen as in the data path",
              "xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270",
              "+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf",
              "xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen",
              f".ic {nodes}",
              "",
              "* wclk into the code register, held at code 7, and the logic's clock input",
              "xcodereg wclk vdd_bench vdd_bench vdd_bench 0 vdd_bench vdd_bench vdd_bench 0",
              "+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg",
              "cwclk_logic wclk 0 40f",
              "",
              "* wire loads of the data path's floorplan",
              "* The clock trunks and select lines carry their wire loads only. mux24to4 and pulsegen,",
              "* whose timing the serialiser and pulsegen benches judge, are left out."]
    for phase in (0, 90, 180, 270):
        lines.append(f"cwire_ckp{phase} ckp{phase} 0 42f")
    for phase in (0, 90, 180, 270):
        lines.append(f"cwire_ckr{phase} ckr{phase} 0 46f")
    for line in range(LINES):
        lines.append(f"cwire_sel{line} sel{line} 0 46f")
    lines += ["cwire_wclk wclk 0 26f", "cwire_rate3g rate3g 0 22f"]
    for name in ("pu", "pd"):
        for bit in range(4):
            lines.append(f"cwire_{name}{bit} {name}{bit} 0 20f")
    saved = ["v(ckr0)", "v(wclk)", "v(rate3g)", "v(xwclkgen.rate_meta)"]
    saved += [f"v(sel{line})" for line in range(LINES)]
    lines += ["",
              f".save {' '.join(saved)}",
              "* KLU factors this matrix in about half the time of the default solver",
              ".option klu",
              f".tran 5p {run.stop() * 1e12:.1f}p 0 {MAX_STEP * 1e12:.0f}p",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "run",
              "write wclkgen.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, setting):
    """Write and run one deck in its own folder; return the raw file and CPU seconds"""
    folder = setting.folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    spice.fast_expansion(folder)
    (folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    (folder / "wclkgen.raw").unlink(missing_ok=True)
    path = folder / "wclkgen.sp"
    path.write_text(deck(run, setting))
    try:
        _, seconds = spice.run(path, folder)
    except RuntimeError as error:
        raise WclkgenError(f"{run.name}: {error}") from None
    return folder / "wclkgen.raw", seconds


# Measurement


@dataclass
class Window:
    """One select window, opened by ck0 edge index at the pin"""

    index: int
    opened: float
    closed: float
    rate: str
    high: tuple
    length: float = None
    handover: bool = False
    problems: list = field(default_factory=list)

    def describe(self):
        lines = " ".join(f"sel{line}" for line in self.high) or "no line"
        return f"window {self.index} at {self.opened * 1e9:.3f} ns: {lines}"


@dataclass
class Result:
    run: Run
    windows: list
    periods: np.ndarray
    wclk_problems: list
    rate_gap: float = None
    edges: np.ndarray = None
    rate_pin: float = None

    def wrong(self):
        return [window for window in self.windows[self.run.exempt:] if window.problems]

    @property
    def failures(self):
        return len(self.wrong()) + len(self.wclk_problems) + self.missing_word

    @property
    def missing_word(self):
        """1 if a rate change run holds no word at the new rate"""
        return int(self.run.rate_edge is not None and self.first_word() is None)

    @property
    def handover_failures(self):
        """Wrong windows from the second rank's first chance to the new rate's first word

        Which windows these are depends on the counter's state when rate3g arrives, not on
        the wait. A run with no word at the new rate counts one more.
        """
        return sum(window.handover for window in self.wrong()) + self.missing_word

    def first_word(self):
        """Window that opens the first word at the new rate, or None"""
        ends = [window for window in self.windows if window.handover]
        if ends and ends[-1].high == (0,):
            return ends[-1]
        return None

    def shortest_period(self):
        return float(self.periods.min()) if self.periods.size else float("nan")


def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation, and whether each one rises"""
    below = v < level
    index = np.flatnonzero(below[1:] != below[:-1])
    fraction = (v[index] - level) / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index]), below[index]


def waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise WclkgenError(f"{name} has {v.size} values for {t.size} time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WclkgenError(f"{name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WclkgenError(f"{name}: time does not increase at every point")
    return t, v


def clock_edges(t, ck, level, sources):
    """ck0's rising edge at wclkgen's pin for each source edge, one each and no other"""
    t, ck = waveform(t, ck, "ck0")
    times, rising = crossings(t, ck, level)
    rises = times[rising]
    found = []
    for number, source in enumerate(sources):
        near = rises[(rises > source) & (rises <= source + CLOCK_DELAY_LIMIT)]
        if near.size != 1:
            raise WclkgenError(f"ck0 edge {number} at {source * 1e9:.3f} ns: {near.size} rising edges "
                               f"at wclkgen's pin within {CLOCK_DELAY_LIMIT * 1e9:g} ns, not one")
        found.append(float(near[0]))
    if rises.size != len(found):
        raise WclkgenError(f"ck0 rises {rises.size} times at wclkgen's pin for {len(found)} source edges")
    return np.array(found)


def window_rates(edges, start_rate, end_rate, rate_pin=None):
    """Rate of each window: the old one before the handover, then a change at the next word

    From the second edge after the rate pin on, a window is labelled "old>new": it follows
    the old rate up to and with the first window that holds sel0, and the new rate after it.
    """
    if rate_pin is None:
        return [start_rate] * len(edges)
    result = []
    after = 0
    for edge in edges:
        after += edge > rate_pin
        result.append(start_rate if after < HANDOVER_EDGES else f"{start_rate}>{end_rate}")
    return result


def select_windows(t, lines, level, edges, rates_of_windows, exempt=0):
    """Every select window from the first, each judged unless it is one of the first exempt ones

    Window j opens on ck0 edge j at the pin and closes on edge j + 1. Its handover, the
    select lines' edges, must lie within half a period after edge j, as rank 1 samples a
    window half a period after it opens. The lines are read after the handover, just before
    edge j + 1; exactly one must be high, the successor of the line before, and its high
    time must match the ck0 period within LENGTH_TOLERANCE. Any other select edge is a
    glitch, and a window that holds one is wrong.
    """
    if len(lines) != LINES:
        raise WclkgenError(f"{len(lines)} select lines, not {LINES}")
    if len(edges) < 2 or len(rates_of_windows) != len(edges):
        raise WclkgenError("select windows need at least two ck0 edges and a rate for each")
    waves = [waveform(t, line, f"sel{number}")[1] for number, line in enumerate(lines)]
    t = np.asarray(t, dtype=float)
    periods = np.diff(edges)
    halves = np.append(periods, periods[-1]) / 2
    if t[-1] < edges[-1] + halves[-1]:
        raise WclkgenError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the last handover")
    marks = [crossings(t, wave, level) for wave in waves]

    # Place every select edge in a handover, or in a window as a glitch
    handover = {}
    glitches = {}
    for line, (times, rising) in enumerate(marks):
        for when, rises in zip(times, rising):
            opened = int(np.searchsorted(edges, when, side="left")) - 1
            if opened >= 0 and when <= edges[opened] + halves[opened]:
                handover.setdefault((opened, line), []).append((when, rises))
            else:
                glitches.setdefault(max(opened, 0), []).append((line, when))

    windows = []
    switched = False
    for index in range(len(edges) - 1):
        read = edges[index] + 0.75 * periods[index]
        high = tuple(line for line, wave in enumerate(waves) if np.interp(read, t, wave) > level)

        # Resolve a rate change: the old rate through the first sel0 window, then the new one
        old, _, new = rates_of_windows[index].partition(">")
        changing = bool(new) and not switched
        rate = new if new and switched else old
        switched = switched or (changing and high == (0,))
        window = Window(index, float(edges[index]), float(edges[index + 1]), rate, high, handover=changing)
        for line, when in glitches.get(index, []):
            window.problems.append(f"sel{line} moves {(when - edges[index]) * 1e12:.0f} ps after its ck0 "
                                   f"edge, outside the handover")
        for line in range(LINES):
            moves = handover.get((index, line), [])
            if len(moves) > 1:
                window.problems.append(f"sel{line} moves {len(moves)} times in the handover")
        if len(high) != 1:
            window.problems.append(f"{len(high)} lines high")
        else:
            line = high[0]
            if window.rate == "2g" and line > 3:
                window.problems.append(f"sel{line} high at 2 Gb/s")
            rise = [when for when, rises in handover.get((index, line), []) if rises]
            fall = [when for when, rises in handover.get((index + 1, line), []) if not rises]
            if rise and fall:
                window.length = fall[-1] - rise[-1]
                error = window.length - periods[index]
                if abs(error) > LENGTH_TOLERANCE:
                    window.problems.append(f"sel{line} high {window.length * 1e9:.3f} ns in a "
                                           f"{periods[index] * 1e9:.3f} ns period")
            previous = windows[-1] if windows else None
            if previous is not None and previous.index >= exempt and len(previous.high) == 1:
                if line != SUCCESSOR[window.rate].get(previous.high[0]):
                    window.problems.append(f"sel{line} follows sel{previous.high[0]}")
        windows.append(window)

    # A glitch before the first edge belongs to no window, and fails the first
    early = [when for _, (times, _) in enumerate(marks) for when in times if when <= edges[0]]
    if early and exempt == 0:
        windows[0].problems.append(f"{len(early)} select edges before the first ck0 edge")
    return windows


def wclk_periods(t, wclk, level):
    """Every wclk period, rise to rise and fall to fall, and the ones shorter than a word"""
    t, wclk = waveform(t, wclk, "wclk")
    times, rising = crossings(t, wclk, level)
    periods = np.concatenate([np.diff(times[rising]), np.diff(times[~rising])])
    problems = [f"wclk period {period * 1e9:.3f} ns" for period in np.sort(periods)
                if period < WCLK_PERIOD - PERIOD_TOLERANCE]
    if np.count_nonzero(rising) < 2 or np.count_nonzero(~rising) < 2:
        problems.append(f"wclk stopped: {np.count_nonzero(rising)} rising and "
                        f"{np.count_nonzero(~rising)} falling edges")
    return periods, problems


def rate_alignment(t, rate_pin, synchronised, level, edges, edge, falling):
    """rate3g's edge at the pin, and a check that the synchroniser took it on the next ck0 edge

    The host times rate3g after ck0 edge `edge` at the sources; it must reach the pin after
    that edge does, and the first synchroniser flop must change after the next one.
    Returns the pin edge and its lag behind ck0 at the pin.
    """
    t, rate_pin = waveform(t, rate_pin, "rate3g")
    _, synchronised = waveform(t, synchronised, "rate_meta")
    times, rising = crossings(t, rate_pin, level)
    if times.size != 1 or rising[0] == falling:
        raise WclkgenError(f"rate3g crosses mid-supply {times.size} times, not once "
                           f"{'falling' if falling else 'rising'}")
    moved = float(times[0])
    if not edges[edge] < moved < edges[edge + 1]:
        raise WclkgenError(f"rate3g reaches the pin at {moved * 1e9:.3f} ns, outside the ck0 period "
                           f"from {edges[edge] * 1e9:.3f} ns that the host times it in")
    caught, _ = crossings(t, synchronised, level)
    if caught.size != 1:
        raise WclkgenError(f"the synchroniser's first flop changed {caught.size} times, not once")
    if not edges[edge + 1] < caught[0] < edges[edge + 2]:
        raise WclkgenError(f"the synchroniser's first flop changed at {caught[0] * 1e9:.3f} ns, not "
                           f"after ck0 edge {edge + 1}: the run would not show the longest latency")
    return moved, moved - float(edges[edge])


def measure(run, t, vectors, vdd):
    """Windows, wclk periods and the rate pin's alignment of one run"""
    level = vdd / 2
    edges = clock_edges(t, vectors["ckr0"], level, run.schedule.starts)
    rate_pin, gap = None, None
    if run.rate_edge is not None:
        rate_pin, gap = rate_alignment(t, vectors["rate3g"], vectors["xwclkgen.rate_meta"], level, edges,
                                       run.rate_edge, falling=run.start_rate == "3g")
    rates_of_windows = window_rates(edges, run.start_rate, run.end_rate, rate_pin)
    lines = [vectors[f"sel{line}"] for line in range(LINES)]
    windows = select_windows(t, lines, level, edges, rates_of_windows, run.exempt)
    periods, problems = wclk_periods(t, vectors["wclk"], level)
    return Result(run, windows, periods, problems, gap, edges, rate_pin)


def read(path, run):
    """Time and the saved vectors of one run's raw file"""
    try:
        plot = rawfile.read(path)
        vectors = {name: plot[f"v({name})"] for name in
                   ["ckr0", "wclk", "rate3g", "xwclkgen.rate_meta"] + [f"sel{line}" for line in range(LINES)]}
        t = plot["time"]
    except rawfile.RawFileError as error:
        raise WclkgenError(f"{run.name}: {error}") from None
    if t[-1] < run.stop() - 1e-12:
        raise WclkgenError(f"{run.name}: the raw file ends at {t[-1] * 1e9:.3f} ns, "
                           f"before {run.stop() * 1e9:.3f} ns")
    return t, vectors


# Reporting


def summary(result):
    """One line that names what the run saw"""
    run = result.run
    checked = result.windows[run.exempt:]
    bad = result.wrong()
    text = f"wclkgen: {run.name}: {run.title}: "
    if run.exempt:
        first = result.windows[0]
        lines = " ".join(f"sel{line}" for line in first.high) or "no line"
        text += f"exempt first window {lines}; "
    text += f"{len(checked) - len(bad)} of {len(checked)} windows right"
    if result.handover_failures:
        text += f", {result.handover_failures} wrong in the rate handover"
    text += f"; shortest wclk period {result.shortest_period() * 1e9:.3f} ns"
    if result.wclk_problems:
        text += f", {len(result.wclk_problems)} short or stopped"
    if result.rate_gap is not None:
        text += f"; rate3g {result.rate_gap * 1e12:.0f} ps after its ck0 edge at the pin"
        first = result.first_word()
        if first is None:
            text += ", no word at the new rate"
        else:
            after = int(np.count_nonzero(result.edges[:first.index + 1] > result.rate_pin))
            text += f", first word at the new rate on edge {after} after it"
    text += f"; {result.failures} failures" + ("" if run.counted else ", not counted")
    return text


def least_wait(results):
    """Least wait of the change up at which every state, and every longer wait run, is clean

    Clean means no short wclk period and no wrong window outside the rate handover: the
    handover's windows depend on the counter's state when the new rate reaches it, not on
    the wait, and count as failures apart.
    """
    clean = {}
    for result in results:
        if result.run.wait is not None:
            steady = result.failures - result.handover_failures
            clean[result.run.wait] = clean.get(result.run.wait, True) and steady == 0
    least = None
    for wait in sorted(clean, reverse=True):
        if not clean[wait]:
            break
        least = wait
    return least


def run_all(runs, setting, jobs):
    def one(run):
        path, seconds = simulate(run, setting)
        t, vectors = read(path, run)
        return measure(run, t, vectors, setting.vdd), seconds

    results = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for result, seconds in pool.map(one, runs):
            report(summary(result) + f"; {seconds:.1f} CPU s")
            for window in result.wrong():
                report(f"  {window.describe()}: {'; '.join(window.problems)}")
            for problem in result.wclk_problems:
                report(f"  {problem}")
            results.append(result)
    return results


def search(results, setting, jobs):
    """Shorter waits while every state stays clean, or longer ones until one is"""
    def at(wait):
        return run_all([up_run(wait, state) for state in NEXT["2g"]], setting, jobs)

    if least_wait(results) == HOST_WAIT:
        for wait in range(HOST_WAIT - 1, -1, -1):
            results = results + at(wait)
            if least_wait(results) != wait:
                break
    else:
        for wait in range(HOST_WAIT + 1, LONGEST_WAIT + 1):
            results = results + at(wait)
            if least_wait(results) is not None:
                break
    return results


def main():
    parser = argparse.ArgumentParser(description="Run wclkgen from both illegal states and through rate changes")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, help="run folder by hand (default build/wclkgen/CORNER)")
    parser.add_argument("--jobs", type=int, default=1, help="decks run at once")
    args = parser.parse_args()

    try:
        signoff = "SIGNOFF_HEADER" in os.environ
        folder = args.folder or (None if signoff else ROOT / "build" / "wclkgen" / args.corner)
        setting = blocks.Setting.from_environment(args.corner, folder)
        if not signoff:
            setting.netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
        for path in [setting.header, *setting.netlists]:
            if not Path(path).exists():
                raise WclkgenError(f"missing {path}; run make first")
        setting.folder = setting.folder.resolve()
        setting.folder.mkdir(parents=True, exist_ok=True)
        report(f"wclkgen: corner {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C, in {setting.folder}")
        report("wclkgen: exempt is only the first window after an illegal state: the select flops take "
               "it from the illegal state itself, and the counter is legal one ck0 edge later")
        report(f"wclkgen: rate3g moves {RATE_LAG * 1e12:.0f} ps after a ck0 edge at the sources and must "
               f"miss that edge at the synchroniser; the new rate starts with the first word that an edge "
               f"opens from the second edge after it on")
        results = run_all(plan(), setting, args.jobs)
        results = search(results, setting, args.jobs)
    except (WclkgenError, blocks.BenchError, OSError) as error:
        report(f"wclkgen: failed: {error}")
        return 1

    # Count the illegal starts, the change up at the host's wait and the change down
    counted = [result for result in results if result.run.counted]
    handover = sum(result.handover_failures for result in counted)
    periods = sum(len(result.wclk_problems) for result in counted)
    failures = sum(result.failures for result in counted)
    report(f"wclkgen: {sum(result.run.exempt for result in counted)} exempt windows, one after each "
           f"illegal start, not counted")
    report(f"wclkgen: counted {len(counted)} runs: {handover} wrong windows in rate handovers, "
           f"{failures - handover - periods} other wrong windows, {periods} short or stopped wclk periods")
    least = least_wait(results)
    if least is None:
        report(f"wclkgen: no wait up to {LONGEST_WAIT} ck0 periods keeps wclk and the windows outside "
               f"the handover right")
    else:
        report(f"wclkgen: the least wait from rate3g up to the 750 MHz phases is {least} ck0 periods "
               f"in every state; the host's {HOST_WAIT} {'is' if least <= HOST_WAIT else 'is not'} enough")
        print(f"least_wait_periods = {least}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
