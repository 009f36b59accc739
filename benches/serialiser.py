#!/usr/bin/env python3
"""Serialiser bench"""

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from jurtex import blocks, framing, launch, rates, rawfile, slots, spice  # noqa: E402

STREAMS = 4
INPUTS = 24
GROUP = 4

# Words: one idle word after the idle level held from the start, five data words, one idle word after
IDLE_WORDS = 1
DATA_WORDS = 5
TRAILING_WORDS = 1
SEED = 46

# Rank 2 retimes bit j on ck(90 j + 180), this many slots after rank 1's ck180 edge
RETIME_SLOTS = (4, 1, 2, 3)
RETIME_CLOCKS = ("ck180", "ck270", "ck0", "ck90")

# Impedance codes held in the code register, which loads wclk as in the lane
CODE = 8

# Code trunk wires beside framing's trunk and wclk loads, from the data path's floorplan
CODE_TRUNK = "20f"

STEP = 5e-12
MAX_STEP = 20e-12

# A node reads as a bit within 20 % of a rail
LOW = 0.2
HIGH = 0.8

# AND-OR probe: one group's select held high for a slot while its four inputs rise, then fall
PROBE_START = 1e-9
PROBE_SLOT = 2e-9
PROBE_RISE = 0.3
PROBE_FALL = 0.6
PROBE_SELECT_END = 0.9

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2"]
BUFFER = "sky130_fd_sc_hd__buf_2"


class SerialiserError(Exception):
    pass


def report(line):
    print(line, flush=True)


# Words


def pairs_complete(before, after):
    """Whether the pairs of before and after values hold all four combinations"""
    return len(set(zip(before, after))) == 4


def columns(count):
    """Sequences of count bits that, after an idle 0, step through all four pairs of values"""
    return [column for column in itertools.product((0, 1), repeat=count)
            if pairs_complete((0,) + column[:-1], column)]


def serial_bit(groups, count, rng):
    """One bit's sequence in each group over count words, drawn in random order

    Each group's sequence takes all four pairs from word to word, and rank 1's input,
    which steps from group to group and from the last group into the next word's first,
    takes all four pairs at every group too.
    """
    candidates = columns(count)

    def extend(chosen):
        if len(chosen) == groups:
            wrapped = (0,) + chosen[-1][:-1]
            return chosen if pairs_complete(wrapped, chosen[0]) else None
        for index in rng.permutation(len(candidates)):
            column = candidates[index]
            if chosen and not pairs_complete(chosen[-1], column):
                continue
            found = extend(chosen + [column])
            if found:
                return found
        return None

    found = extend([])
    if found is None:
        raise SerialiserError(f"no sequence of {count} words covers every pair at {groups} groups")
    return found


def bench_words(rate, seed=SEED):
    """Words in the order launched, [word, stream k's input i at W k + i], idle words of zeros around the data

    The idle level is that of the logic's FFE-off stream before its data, all zeros.
    """
    width = rate.word_bits
    groups = width // GROUP
    rng = np.random.default_rng(seed)
    data = np.zeros((DATA_WORDS, STREAMS * width), dtype=int)
    for k in range(STREAMS):
        for j in range(GROUP):
            for g, column in enumerate(serial_bit(groups, DATA_WORDS, rng)):
                data[:, width * k + GROUP * g + j] = column
    idle = np.zeros((IDLE_WORDS, STREAMS * width), dtype=int)
    trailing = np.zeros((TRAILING_WORDS, STREAMS * width), dtype=int)
    return np.vstack([idle, data, trailing])


def coverage_gaps(words, rate):
    """Pairs of successive values that the words miss, at each sym input and at each rank 1 input

    The level before the first word is 0, as held from the start.
    """
    words = np.asarray(words)
    width = rate.word_bits
    if words.ndim != 2 or words.shape[1] != STREAMS * width:
        raise SerialiserError(f"words must be rows of {STREAMS * width} bits")
    before = np.vstack([np.zeros((1, words.shape[1]), dtype=int), words[:-1]])
    gaps = []
    for k in range(STREAMS):
        for i in range(width):
            column = width * k + i
            if not pairs_complete(before[:, column], words[:, column]):
                gaps.append(f"stream {k} input d{i} from word to word")
        for j in range(GROUP):
            serial = words[:, [width * k + GROUP * g + j for g in range(width // GROUP)]].reshape(-1)
            previous = np.concatenate([[0], serial[:-1]])
            for g in range(width // GROUP):
                chosen = np.arange(g, serial.size, width // GROUP)
                if not pairs_complete(previous[chosen], serial[chosen]):
                    gaps.append(f"stream {k} rank 1 bit {j} into group {g}")
    return gaps


# Deck


def stream_subcircuit(text):
    """spice/stream.spice's stream without its legs and pad ports, named serialiser_stream

    Nothing upstream of the predrivers sees the legs, so q and qb keep the lane's loads.
    """
    out = ["* Generated by benches/serialiser.py from spice/stream.spice without the legs: do not edit"]
    found = legs = 0
    for line in spice.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if words[1].lower() != "stream" or "txp" not in words or "txn" not in words:
                raise SerialiserError(f"stream.spice's subcircuit line is not the stream with txp and txn: {line}")
            words = [".subckt", "serialiser_stream"] + [word for word in words[2:] if word not in ("txp", "txn")]
            found += 1
        elif words[0][0] in "xX" and [word for word in words if "=" not in word][-1].lower() == "sst_leg":
            legs += 1
            continue
        elif any(word in ("txp", "txn") for word in words):
            raise SerialiserError(f"stream.spice uses the pads beyond the legs: {line}")
        out.append(" ".join(words))
    if found != 1 or legs == 0:
        raise SerialiserError(f"stream.spice holds {found} stream subcircuits and {legs} legs")
    return "\n".join(out) + "\n"


def clock_sources(vdd, rate):
    """The lane's four phases through their 50 ohm source, to a thousandth of a ps"""
    lines = []
    for phase in range(4):
        delay = phase * rate.ui - blocks.CLOCK_EDGE / 2 + rate.period
        width = rate.period / 2 - blocks.CLOCK_EDGE
        lines.append(f"vck{phase * 90} cksrc{phase * 90} 0 PULSE(0 {vdd} {delay * 1e12:.3f}p "
                     f"{blocks.CLOCK_EDGE * 1e12:.0f}p {blocks.CLOCK_EDGE * 1e12:.0f}p {width * 1e12:.3f}p "
                     f"{rate.period * 1e12:.3f}p)")
        lines.append(f"rck{phase * 90} cksrc{phase * 90} ck{phase * 90}_in {blocks.SOURCE_OHMS}")
    return lines


def probe_schedule(rate):
    """Select and data edges of the AND-OR probe, group by group: (group, select on, rise, fall, select off)"""
    schedule = []
    for g in range(rate.word_bits // GROUP):
        start = PROBE_START + g * PROBE_SLOT
        schedule.append((g, start, start + PROBE_RISE * PROBE_SLOT, start + PROBE_FALL * PROBE_SLOT,
                         start + PROBE_SELECT_END * PROBE_SLOT))
    return schedule


def probe_lines(rate, vdd):
    """A fifth mux24to4 off the trunks, its clocks held low so rank 1's master loads its d pins"""
    lines = ["", "* AND-OR probe, its own selects and inputs from kit buffers"]
    schedule = probe_schedule(rate)
    for g in range(6):
        levels, times = [0], [0.0]
        for group, on, _, _, off in schedule:
            if group == g:
                levels += [1, 0]
                times += [on, off]
        lines += blocks.buffered(f"probe_sel{g}", levels, times, vdd, f"probe_sel{g}")
    for g in range(6):
        for j in range(GROUP):
            levels, times = [0], [0.0]
            for group, _, rise, fall, _ in schedule:
                if group == g:
                    levels += [1, 0]
                    times += [rise, fall]
            lines += blocks.buffered(f"probe_d{GROUP * g + j}", levels, times, vdd, f"probe_d{GROUP * g + j}")
    lines += [f"xprobe_clock 0 0 0 vdd_bench vdd_bench probe_clock {BUFFER}",
              "xprobe " + " ".join(f"probe_d{i}" for i in range(INPUTS)),
              "+ " + " ".join(f"probe_sel{g}" for g in range(6)) + " probe_clock probe_clock probe_clock probe_clock",
              "+ " + " ".join(f"probe_q{j}" for j in range(GROUP)) + " "
              + " ".join(f"probe_qb{j}" for j in range(GROUP)) + " vdd 0 mux24to4"]
    return lines


def saved_nodes(rate):
    nodes = ["ck0_in", "wclk"]
    for k in range(STREAMS):
        block = f"xstream{k}.xmux24"
        nodes += [f"{block}.{clock}_buffered" for clock in ("ck0", "ck90", "ck180", "ck270")]
        for j in range(GROUP):
            nodes += [f"{block}.r{j}", f"{block}.m{j}", f"xstream{k}.q{j}", f"xstream{k}.qb{j}", f"xstream{k}.p{j}"]
    nodes += [f"d{k}_{i}" for k in range(STREAMS) for i in range(rate.word_bits)]
    nodes += [f"xprobe.r{j}" for j in range(GROUP)]
    nodes += [f"probe_d{i}" for i in range(rate.word_bits)]
    return nodes


def input_levels(words, rate, k, i):
    """Stream k's input i: the idle level held from the start, then its bit of each word"""
    return [0] + [int(word[rate.word_bits * k + i]) for word in words]


def deck(setting, rate, sources, stop):
    """clkbuf, wclkgen, the code register and the four streams up to the predrivers, with the lane's loads

    sources[k] holds the lines of stream k's sym inputs, each a PWL source behind a kit buffer.
    """
    vdd = setting.vdd
    width = rate.word_bits
    lines = [f"Serialiser at {rate.name}", *setting.includes(), ".include bench_cells.spice",
             ".include serialiser_stream.spice", "",
             "* supplies", f"vlane vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}", "",
             "* clock phases and clkbuf"]
    lines += clock_sources(vdd, rate)
    lines += ["xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270",
              "+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf", "",
              f"* word clock, rate3g {'high' if rate.rate3g else 'low'} from a logic buffer"]
    lines += blocks.buffered("rate", [1 if rate.rate3g else 0], [0.0], vdd, "rate3g")
    lines += [*rate.wclkgen_start("xwclkgen", vdd),
              "xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen",
              f"cwclk_logic wclk 0 {framing.WCLK_LOAD}", "", "* code register on wclk"]
    lines += blocks.code_levels("pu_in", CODE, vdd) + blocks.code_levels("pd_in", CODE, vdd)
    lines += ["xcodereg wclk pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3",
              "+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg", "", "* trunk wire loads"]
    wires = {**framing.TRUNK_WIRES,
             **{f"{side}{bit}": CODE_TRUNK for side in ("pu", "pd") for bit in range(4)}}
    lines += [f"cwire_{node} {node} 0 {farad}" for node, farad in wires.items()]

    for k in range(STREAMS):
        lines += ["", f"* sym inputs of stream {k}", *sources[k]]
        if width < INPUTS:
            lines.append(f"xheld{k} 0 0 0 vdd_bench vdd_bench held{k} {BUFFER}")

    for k in range(STREAMS):
        inputs = [f"d{k}_{i}" for i in range(width)] + [f"held{k}"] * (INPUTS - width)
        lines += ["", f"* stream {k}, {1 << k} legs a side, up to its predrivers",
                  f"xstream{k} " + " ".join(inputs),
                  "+ sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270",
                  f"+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 serialiser_stream seg={1 << k}"]
    lines += probe_lines(rate, vdd)
    nodes = saved_nodes(rate)
    lines += [""] + [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
                     for start in range(0, len(nodes), 8)]
    lines += [".option klu",
              f".tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p",
              ".control", "set num_threads=1", "set filetype=binary", "run", "write serialiser.raw",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window(rate, word):
    """The ck0 edge at the phase source that opens word's first select window"""
    return rate.first_window() + word * rates.WORD


def stop_time(rate, words):
    """The last word's last group retimed and through its mux4 slot, with a period to spare"""
    return window(rate, words - 1) + rates.WORD + 2 * rate.period


# Measurement


def crossings(t, v, level):
    """Times where v crosses level, by linear interpolation, and whether each rises"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise SerialiserError("a waveform needs a time vector and one value at each time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise SerialiserError("a waveform holds a value that is not finite or a time that does not rise")
    below = v < level
    index = np.flatnonzero(below[1:] != below[:-1])
    fraction = (v[index] - level) / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index]), below[index]


def pin_edge(found, start, span, name):
    """The first rising crossing after start, within span"""
    times, rising = found
    near = times[rising & (times > start) & (times < start + span)]
    if near.size == 0:
        raise SerialiserError(f"no rising crossing of {name} within {span * 1e12:.0f} ps after "
                              f"{start * 1e9:.3f} ns")
    return float(near[0])


def level_bit(value, vdd):
    """1 or 0 within 20 % of a rail, else None"""
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Margin:
    """Setup or hold margin of one capture, net of the flop's own requirement for the data's polarity"""

    rate: str
    stream: int
    rank: int
    bit: int
    kind: str
    polarity: str
    word: int
    group: int
    margin: float
    pins: float

    def describe(self):
        direction = "rising" if self.polarity == "rise" else "falling"
        return (f"rank {self.rank} {self.kind} of stream {self.stream} bit {self.bit} on a {direction} d, "
                f"word {self.word} group {self.group}, {self.pins * 1e12:.1f} ps at the pins")


def least(margins):
    """The smallest margin"""
    if not margins:
        raise SerialiserError("no margin was measured")
    return min(margins, key=lambda margin: margin.margin)


def flop_margins(found, edges, expected, previous, period, requirements, context, name):
    """Setup and hold margins of one flop over its captures, as (capture, kind, polarity, net, at the pins)

    found holds d's crossings at the flop's pin and edges its clock pin's rising crossings, one
    for each capture, expected[n] the bit that capture n must take. Setup runs from d's last
    crossing since the clock edge before to the edge, hold from the edge to d's first crossing
    before the next; each is net of requirements[(context, polarity)], the polarity being that
    of the crossing. A bit that differs from the one before with no crossing fails the bench.
    """
    times, rising = found
    margins = []
    for n, edge in enumerate(edges):
        before = edges[n - 1] if n else edge - period
        after = edges[n + 1] if n + 1 < len(edges) else edge + period
        held = expected[n - 1] if n else previous
        inside = np.flatnonzero((times > before) & (times <= edge))
        if inside.size:
            polarity = "rise" if rising[inside[-1]] else "fall"
            pins = edge - times[inside[-1]]
            margins.append((n, "setup", polarity, pins - requirements[(context, polarity)].setup_s, pins))
        elif expected[n] != held:
            raise SerialiserError(f"{name}: d did not cross before capture {n} at {edge * 1e9:.3f} ns")
        later = np.flatnonzero((times > edge) & (times < after))
        if later.size:
            polarity = "rise" if rising[later[0]] else "fall"
            pins = times[later[0]] - edge
            margins.append((n, "hold", polarity, pins - requirements[(context, polarity)].hold_s, pins))
    return margins


@dataclass
class RateResult:
    """What one rate's run gave"""

    rate: rates.Rate
    failures: int
    wrong: list
    margins: list
    sampling: np.ndarray
    paths: dict

    def summary(self):
        name = self.rate.name
        worst = least(self.margins)
        lines = [f"serialiser: {name}: {self.failures} wrong or missing bits"]
        lines += [f"serialiser: {name}: {line}" for line in self.wrong[:10]]
        lines.append(f"serialiser: {name}: least margin {worst.margin * 1e12:.1f} ps, {worst.describe()}")
        for rank in (1, 2):
            for kind in ("setup", "hold"):
                chosen = [margin for margin in self.margins if margin.rank == rank and margin.kind == kind]
                if chosen:
                    low = least(chosen)
                    lines.append(f"serialiser: {name}: rank {rank} {kind} least {low.margin * 1e12:.1f} ps "
                                 f"net, {low.pins * 1e12:.1f} ps at the pins, over {len(chosen)} captures")
        lines.append(f"serialiser: {name}: rank 1 samples {self.sampling.min() * 1e12:.1f} to "
                     f"{self.sampling.max() * 1e12:.1f} ps after the ck0 edge that opens its group's window")
        for polarity, (delay, port) in self.paths.items():
            direction = "rising" if polarity == "rise" else "falling"
            lines.append(f"serialiser: {name}: AND-OR path from a sym port to rank 1's d pin, latest {direction} "
                         f"{delay * 1e12:.1f} ps (d{port})")
        return lines


def sampling_instants(t, ck0, edges, rate, vdd):
    """Rank 1's edges at its pin after the ck0 edge at the lane's pin that opens each group's window

    edges[n, g] is rank 1's edge for group g of word n.
    """
    found = crossings(t, ck0, vdd / 2)
    instants = np.empty(edges.shape)
    for n in range(edges.shape[0]):
        for g in range(edges.shape[1]):
            opening = window(rate, n) + g * rate.period
            instants[n, g] = edges[n, g] - pin_edge(found, opening - rate.period / 4, rate.period / 2, "ck0")
    return instants


def analyse(t, vectors, rate, words, vdd, requirements, paths):
    """Bits, margins and rank 1's sampling instants of one rate's run

    Rank 1's output is read at rank 2's edge at its clock pin, q and qb as mux4's pulse for
    the bit rises. vectors maps a saved node to its voltage at t, and paths holds the
    AND-OR probe's latest delays.
    """
    width = rate.word_bits
    groups = width // GROUP
    count = len(words)
    failures = 0
    wrong = []
    margins = []
    instants = []

    def node(name):
        if name not in vectors:
            raise SerialiserError(f"the run saved no {name}")
        return vectors[name]

    for k in range(STREAMS):
        block = f"xstream{k}.xmux24"
        rank1_pin = crossings(t, node(f"{block}.ck180_buffered"), vdd / 2)
        nominal = np.array([[window(rate, n) + (g + 0.5) * rate.period for g in range(groups)]
                            for n in range(count)])
        rank1_edges = np.array([[pin_edge(rank1_pin, when, rate.period / 2, f"stream {k}'s ck180 at rank 1")
                                 for when in row] for row in nominal])
        instants.append(sampling_instants(t, node("ck0_in"), rank1_edges, rate, vdd))
        for j in range(GROUP):
            expected = words[:, [width * k + GROUP * g + j for g in range(groups)]].reshape(-1)
            clock = RETIME_CLOCKS[j]
            rank2_pin = crossings(t, node(f"{block}.{clock}_buffered"), vdd / 2)
            rank2_edges = np.array([pin_edge(rank2_pin, when + RETIME_SLOTS[j] * rate.ui, rate.period / 2,
                                             f"stream {k}'s {clock} at rank 2")
                                    for when in nominal.reshape(-1)])
            pulse = crossings(t, node(f"xstream{k}.p{j}"), vdd / 2)

            for rank, data, edges in ((1, "r", rank1_edges.reshape(-1)), (2, "m", rank2_edges)):
                name = f"stream {k} rank {rank} bit {j}"
                found = crossings(t, node(f"{block}.{data}{j}"), vdd / 2)
                for n, kind, polarity, margin, pins in flop_margins(found, edges, expected, 0, rate.period,
                                                                    requirements, f"rank{rank}", name):
                    margins.append(Margin(rate.name, k, rank, j, kind, polarity, n // groups, n % groups,
                                          margin, pins))

            # Read each bit at rank 1's output and at q and qb
            rank1_out = np.interp(rank2_edges, t, node(f"{block}.m{j}"))
            for n, bit in enumerate(expected):
                opens = pin_edge(pulse, rank2_edges[n], 3 * rate.ui, f"stream {k}'s p{j}")
                readings = {"rank 1's output": (rank1_out[n], bit),
                            "q": (np.interp(opens, t, node(f"xstream{k}.q{j}")), bit),
                            "qb": (np.interp(opens, t, node(f"xstream{k}.qb{j}")), 1 - bit)}
                for name, (value, want) in readings.items():
                    if level_bit(value, vdd) != want:
                        failures += 1
                        wrong.append(f"stream {k} bit {j} word {n // groups} group {n % groups}: {name} "
                                     f"reads {value:.3f} V for {want}")
    return RateResult(rate, failures, wrong, margins, np.array(instants), paths)


def settle_by(result, requirements):
    """Latest time after the window's ck0 edge at which a sym port may settle, the tighter polarity

    Rank 1's earliest sampling less the latest AND-OR path and rank 1's setup for that polarity.
    """
    return min(result.sampling.min() - result.paths[polarity][0] - requirements[("rank1", polarity)].setup_s
               for polarity in ("rise", "fall"))


def and_or_paths(t, vectors, rate, vdd):
    """Latest delay from a probe port's crossing to rank 1's d pin, each polarity, with the port"""
    latest = {}
    for g, _, rise, fall, _ in probe_schedule(rate):
        for j in range(GROUP):
            port = GROUP * g + j
            for name in (f"probe_d{port}", f"xprobe.r{j}"):
                if name not in vectors:
                    raise SerialiserError(f"the run saved no {name}")
            source = crossings(t, vectors[f"probe_d{port}"], vdd / 2)
            output = crossings(t, vectors[f"xprobe.r{j}"], vdd / 2)
            for polarity, start in (("rise", rise), ("fall", fall)):
                span = (PROBE_FALL - PROBE_RISE) * PROBE_SLOT
                wanted = polarity == "rise"
                at_port = first_crossing(source, start, span, wanted, f"probe port d{port}")
                at_pin = first_crossing(output, at_port, span, wanted, f"probe rank 1 d pin of bit {j}")
                delay = at_pin - at_port
                if polarity not in latest or delay > latest[polarity][0]:
                    latest[polarity] = (delay, port)
    return latest


def first_crossing(found, start, span, rising, name):
    times, rises = found
    near = times[(rises == rising) & (times > start) & (times < start + span)]
    if near.size == 0:
        direction = "rising" if rising else "falling"
        raise SerialiserError(f"no {direction} crossing of {name} within {span * 1e12:.0f} ps after "
                              f"{start * 1e9:.3f} ns")
    return float(near[0])


def read_run(path, rate):
    """Time and the saved nodes of one run's raw file"""
    try:
        plot = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise SerialiserError(str(error)) from None
    vectors = {}
    for name in saved_nodes(rate):
        if f"v({name})" not in plot:
            raise SerialiserError(f"{path} holds no v({name})")
        vectors[name] = np.asarray(plot[f"v({name})"], dtype=float)
    if "time" not in plot:
        raise SerialiserError(f"{path} holds no time")
    return np.asarray(plot["time"], dtype=float), vectors


# Runs


def simulate(setting, rate, delays):
    """Frame the launch on a clock-only run, then run the rate's deck; return its waveform, words and CPU s"""

    words = bench_words(rate)
    gaps = coverage_gaps(words, rate)
    if gaps:
        raise SerialiserError(f"the words miss {len(gaps)} pairs, first {gaps[0]}")
    stop = stop_time(rate, len(words))
    width = rate.word_bits

    # Start each source early by the kit buffer's delay in its direction, so the port crosses at its launch
    try:
        found = framing.measure(setting, rate, stop)
        ports = framing.launch_times(found, delays, rate, len(words))
        sources = {k: [line for i in range(width)
                       for line in framing.buffered(f"d{k}_{i}", f"d{k}_{i}", input_levels(words, rate, k, i),
                                                    list(ports[:, i]), found, setting.vdd)]
                   for k in range(STREAMS)}
    except framing.FramingError as error:
        raise SerialiserError(f"framing at {rate.name}: {error}") from None
    report(f"serialiser: {rate.name}: wclk rises {found.latency() * 1e12:.0f} ps after word 0's ck0 edge, "
           f"buffer delay {found.buffer_delay['rise'] * 1e12:.0f} ps rising, "
           f"{found.buffer_delay['fall'] * 1e12:.0f} ps falling")

    folder = setting.folder / f"serialiser_{rate.name}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.fast_expansion(folder)
    (folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    (folder / "serialiser_stream.spice").write_text(stream_subcircuit((ROOT / "spice" / "stream.spice").read_text()))
    (folder / "serialiser.sp").write_text(deck(setting, rate, sources, stop))
    report(f"serialiser: {rate.name}: {len(words)} words of {rate.word_bits} bits a stream to {stop * 1e9:.1f} ns "
           f"in {folder}")

    # Take a turn among the machine's lane-sized runs, as the slot run does
    try:
        log, seconds = spice.run(folder / "serialiser.sp", folder, priority=spice.SIDE)
        statistics = spice.run_statistics(log)
    except (RuntimeError, spice.StatisticsError) as error:
        raise SerialiserError(f"{rate.name} run: {error}") from None
    report(f"serialiser: {rate.name}: done, {seconds:.1f} CPU s, {statistics.accepted} accepted and "
           f"{statistics.rejected} rejected time points")
    t, vectors = read_run(folder / "serialiser.raw", rate)
    try:
        offset = framing.check(found, t, vectors["wclk"], setting.vdd, len(words))
        late = max(framing.check_port(t, vectors[f"d{k}_{i}"], setting.vdd, input_levels(words, rate, k, i),
                                      list(ports[:, i]), f"stream {k}'s sym input d{i}")
                   for k in range(STREAMS) for i in range(width))
    except framing.FramingError as error:
        raise SerialiserError(f"framing at {rate.name}: {error}") from None
    report(f"serialiser: {rate.name}: the run's wclk edges stand within {offset * 1e12:.1f} ps of the framing's "
           f"and its sym ports within {late * 1e12:.1f} ps of their launches")
    return t, vectors, words, seconds


def flop_requirements(setting):
    import flop

    try:
        return flop.requirements(setting)
    except flop.FlopError as error:
        raise SerialiserError(f"flop requirements: {error}") from None


def choose_setting(corner, folder):
    """signoff's setting when it runs the bench, else the corner's in build/serialiser"""
    if folder is None and "SIGNOFF_DIR" not in os.environ:
        folder = ROOT / "build" / "serialiser" / (corner or "tt")
    setting = blocks.Setting.from_environment(corner, folder)
    for path in [setting.header, *setting.netlists]:
        if not Path(path).exists():
            raise SerialiserError(f"missing {path}; run make first")
    setting.folder = Path(setting.folder).resolve()
    setting.folder.mkdir(parents=True, exist_ok=True)
    return setting


def main(argv):
    parser = argparse.ArgumentParser(description="mux24to4 with the lane's clocks, windows and launches, both rates")
    parser.add_argument("--corner", default=None, help="corner when run by hand (default tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/serialiser/CORNER)")
    args = parser.parse_args(argv)
    try:
        setting = choose_setting(args.corner, args.folder)
        delays = launch.delays(setting.corner)
        report(f"serialiser: {setting.corner} at {setting.vdd} V, {setting.temp} C; sym clock-to-output "
               f"{delays['fall'] * 1e9:.4f} ns falling and {delays['rise'] * 1e9:.4f} ns rising, "
               f"from the routed logic of {launch.origin()}")

        # Run the two rates side by side and the flop's decks after the first to finish
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {rate.name: pool.submit(simulate, setting, rate, delays) for rate in rates.RATES.values()}
            needs = pool.submit(flop_requirements, setting)
            requirements = needs.result()
            results = {name: run.result() for name, run in runs.items()}
        for (context, polarity), requirement in sorted(requirements.items()):
            report(f"serialiser: {context} {polarity} d needs setup {requirement.setup_s * 1e12:.1f} ps, "
                   f"hold {requirement.hold_s * 1e12:.1f} ps")

        failures, margins, seconds = 0, [], 0.0
        for name, (t, vectors, words, cpu) in results.items():
            rate = rates.RATES[name]
            paths = and_or_paths(t, vectors, rate, setting.vdd)
            result = analyse(t, vectors, rate, words, setting.vdd, requirements, paths)
            for line in result.summary():
                report(line)
            settled = settle_by(result, requirements)
            report(f"serialiser: {name}: a sym port must settle by {settled * 1e12:.1f} ps after the ck0 edge "
                   "that opens its group's window (earliest sampling less the latest AND-OR path and "
                   "rank 1's setup)")
            failures += result.failures
            margins += result.margins
            seconds += cpu
        worst = least(margins)
        report(f"serialiser: least margin {worst.margin * 1e12:.1f} ps at {worst.rate}, {worst.describe()}; "
               f"{seconds:.1f} CPU s of ngspice for the two rates' runs")
    except (SerialiserError, launch.LaunchError, blocks.BenchError, OSError, ValueError) as error:
        report(f"serialiser: failed: {error}")
        return 1
    print(f"failures = {failures}")
    print(f"margin_ps = {worst.margin * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
