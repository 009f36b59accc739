"""Serialiser bench tests"""

import importlib.util
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from jurtex import rates

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("serialiser_bench", ROOT / "benches" / "serialiser.py")
serialiser = importlib.util.module_from_spec(specification)
specification.loader.exec_module(serialiser)

VDD = 1.8
PS = 1e-12


@dataclass(frozen=True)
class Requirement:
    setup_s: float
    hold_s: float


# Unequal requirements for every context and polarity, so a swapped one shows
REQUIREMENTS = {("rank1", "rise"): Requirement(20 * PS, -10 * PS),
                ("rank1", "fall"): Requirement(40 * PS, -30 * PS),
                ("rank2", "rise"): Requirement(15 * PS, -5 * PS),
                ("rank2", "fall"): Requirement(35 * PS, -25 * PS)}


def ramp_wave(edges, start_level, stop=10e-9, step=1e-12, edge=20e-12):
    """A waveform that starts at start_level and moves to the other rail at each edge's midpoint"""
    t = np.arange(0.0, stop, step)
    v = np.full(t.size, start_level * VDD)
    level = start_level
    for when in edges:
        level = 1 - level
        fraction = np.clip((t - when) / edge + 0.5, 0, 1)
        target = level * VDD
        v = np.where(t >= when - edge / 2, v * (1 - fraction) + target * fraction, v)
    return t, v


def clock_wave(rises, high=0.4e-9, stop=10e-9):
    edges = []
    for rise in rises:
        edges += [rise, rise + high]
    return ramp_wave(edges, 0, stop)


# Words


@pytest.mark.parametrize("rate", list(rates.RATES.values()))
def test_words_cover_every_pair(rate):
    words = serialiser.bench_words(rate)
    assert words.shape == (serialiser.IDLE_WORDS + serialiser.DATA_WORDS + serialiser.TRAILING_WORDS,
                           4 * rate.word_bits)
    assert not words[0].any() and not words[-1].any()
    assert serialiser.coverage_gaps(words, rate) == []


def test_words_repeat_from_the_seed():
    assert np.array_equal(serialiser.bench_words(rates.RATE_3G), serialiser.bench_words(rates.RATE_3G))


def test_coverage_finds_a_missing_pair():
    rate = rates.RATE_2G
    words = serialiser.bench_words(rate)
    words[1:, 5] = 1
    gaps = serialiser.coverage_gaps(words, rate)
    assert "stream 0 input d5 from word to word" in gaps
    assert any(gap.startswith("stream 0 rank 1 bit 1") for gap in gaps)


def test_coverage_of_rank1_counts_the_word_boundary():
    rate = rates.RATE_2G
    words = np.zeros((6, 64), dtype=int)

    # Bit 0 of stream 0 alternates group to group, so group 0 only ever follows a 1 after word 0
    words[:, [0, 8]] = 0
    words[:, [4, 12]] = 1
    gaps = serialiser.coverage_gaps(words, rate)
    assert "stream 0 rank 1 bit 0 into group 0" in gaps


# Stream without its legs


def test_stream_subcircuit_drops_legs_and_pads():
    text = serialiser.stream_subcircuit((ROOT / "spice" / "stream.spice").read_text())
    assert "sst_leg" not in text
    assert "txp" not in text and "txn" not in text
    assert text.count("predriver m={seg}") == 2
    assert ".subckt serialiser_stream" in text and "cwire_q0 q0 vss 8f" in text


def test_stream_subcircuit_without_legs_fails():
    with pytest.raises(serialiser.SerialiserError):
        serialiser.stream_subcircuit(".subckt stream a txp txn vdd vss\nr1 a vss 1k\n.ends stream\n")


# Margins


def test_margins_known_answer():
    # Clock pin edges at 1, 3 and 5 ns; d rises 300 ps before the second and falls 200 ps after it
    edges = np.array([1e-9, 3e-9, 5e-9])
    t, d = ramp_wave([2.7e-9, 3.2e-9], 0)
    found = serialiser.crossings(t, d, VDD / 2)
    margins = serialiser.flop_margins(found, edges, [0, 1, 0], 0, 2e-9, REQUIREMENTS, "rank1", "flop")
    setup = [m for m in margins if m[1] == "setup"]
    hold = [m for m in margins if m[1] == "hold"]
    assert [(m[0], m[2]) for m in setup] == [(1, "rise"), (2, "fall")]
    assert setup[0][4] == pytest.approx(300 * PS, abs=0.5 * PS)
    assert setup[0][3] == pytest.approx(280 * PS, abs=0.5 * PS)

    # The fall at 3.2 ns is the hold of the second capture and the setup of the third
    assert [(m[0], m[2]) for m in hold] == [(0, "rise"), (1, "fall")]
    assert hold[1][4] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert hold[1][3] == pytest.approx(230 * PS, abs=0.5 * PS)
    assert setup[1][4] == pytest.approx(1800 * PS, abs=0.5 * PS)
    assert setup[1][3] == pytest.approx(1760 * PS, abs=0.5 * PS)


def test_margins_take_the_polarity_and_rank_of_the_requirement():
    edges = np.array([1e-9, 3e-9])
    t, d = ramp_wave([2.7e-9], 1)
    found = serialiser.crossings(t, d, VDD / 2)
    rank1 = serialiser.flop_margins(found, edges, [1, 0], 1, 2e-9, REQUIREMENTS, "rank1", "flop")
    rank2 = serialiser.flop_margins(found, edges, [1, 0], 1, 2e-9, REQUIREMENTS, "rank2", "flop")
    setup1 = [m for m in rank1 if m[1] == "setup"][0]
    setup2 = [m for m in rank2 if m[1] == "setup"][0]
    assert setup1[2] == "fall"
    assert setup1[3] == pytest.approx(260 * PS, abs=0.5 * PS)
    assert setup2[3] == pytest.approx(265 * PS, abs=0.5 * PS)


def test_missing_crossing_fails():
    edges = np.array([1e-9, 3e-9])
    t, d = ramp_wave([], 0)
    found = serialiser.crossings(t, d, VDD / 2)
    with pytest.raises(serialiser.SerialiserError, match="did not cross"):
        serialiser.flop_margins(found, edges, [0, 1], 0, 2e-9, REQUIREMENTS, "rank1", "flop")


def margin(value, stream=0):
    return serialiser.Margin("2g", stream, 1, 0, "setup", "rise", 0, 0, value, value)


def test_least_in_both_orders():
    low, high = margin(40 * PS, 1), margin(90 * PS, 2)
    assert serialiser.least([low, high]) is low
    assert serialiser.least([high, low]) is low
    with pytest.raises(serialiser.SerialiserError):
        serialiser.least([])


def test_pin_edge_and_missing_edge():
    t, clock = clock_wave([1e-9, 3e-9])
    found = serialiser.crossings(t, clock, VDD / 2)
    assert serialiser.pin_edge(found, 2e-9, 1.5e-9, "ck") == pytest.approx(3e-9, abs=0.5 * PS)
    with pytest.raises(serialiser.SerialiserError, match="no rising crossing"):
        serialiser.pin_edge(found, 3.5e-9, 1e-9, "ck")


def test_garbled_waveform_fails():
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    with pytest.raises(serialiser.SerialiserError):
        serialiser.crossings(t, np.zeros(4), VDD / 2)
    with pytest.raises(serialiser.SerialiserError):
        serialiser.crossings(np.array([0.0, 1e-9]), np.array([0.0, np.nan]), VDD / 2)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "serialiser.raw"
    path.write_bytes(b"Title: serialiser\nPlotname: Transient\nNo. Variables: x\n\x00\x01")
    with pytest.raises(serialiser.SerialiserError):
        serialiser.read_run(path, rates.RATE_2G)


def test_level_bit():
    assert serialiser.level_bit(1.7, VDD) == 1
    assert serialiser.level_bit(0.1, VDD) == 0
    assert serialiser.level_bit(0.9, VDD) is None


# A whole rate on synthetic waveforms


def synthetic_run(rate, words, flip=None, drop=None):
    """Ideal waveforms of every saved node: clocks at their nominal edges, data as the bits say

    flip = (stream, bit, capture) turns q's bit for that capture; drop names a node left out.
    """
    step = 2e-12
    stop = serialiser.stop_time(rate, len(words))
    t = np.arange(0.0, stop, step)
    groups = rate.word_bits // 4
    count = len(words)
    vectors = {}
    nominal = np.array([[serialiser.window(rate, n) + (g + 0.5) * rate.period for g in range(groups)]
                        for n in range(count)]).reshape(-1)
    ticks = np.arange(rate.period, stop, rate.period)
    phases = {"ck0": 0, "ck90": 1, "ck180": 2, "ck270": 3}

    def clock(shift):
        _, v = clock_wave(ticks + shift, rate.period / 2, stop)
        return np.interp(t, np.arange(0.0, stop, 1e-12), v)

    def data(changes, levels):
        edges = [when for when, level, before in zip(changes, levels, [0] + list(levels[:-1])) if level != before]
        _, v = ramp_wave(edges, 0, stop)
        return np.interp(t, np.arange(0.0, stop, 1e-12), v)

    vectors["ck0_in"] = clock(0.0)
    vectors["wclk"] = np.zeros(t.size)
    for k in range(4):
        block = f"xstream{k}.xmux24"
        for name, phase in phases.items():
            vectors[f"{block}.{name}_buffered"] = clock(phase * rate.ui + 100e-12)
        for j in range(4):
            bits = words[:, [rate.word_bits * k + 4 * g + j for g in range(groups)]].reshape(-1)
            opens = nominal - rate.period / 2 + 150e-12
            vectors[f"{block}.r{j}"] = data(opens, bits)
            captured = nominal + 100e-12 + 80e-12
            vectors[f"{block}.m{j}"] = data(captured, bits)
            retimed = nominal + serialiser.RETIME_SLOTS[j] * rate.ui + 100e-12 + 80e-12
            q_bits = bits.copy()
            if flip and flip[:2] == (k, j):
                q_bits[flip[2]] ^= 1
            vectors[f"xstream{k}.q{j}"] = data(retimed, q_bits)
            vectors[f"xstream{k}.qb{j}"] = VDD - data(retimed, bits)
            vectors[f"xstream{k}.p{j}"] = clock(j * rate.ui + 80e-12)
    return t, vectors


def test_whole_rate_on_ideal_waveforms():
    rate = rates.RATE_2G
    words = serialiser.bench_words(rate)
    t, vectors = synthetic_run(rate, words)
    paths = {"rise": (200e-12, 3), "fall": (250e-12, 5)}
    result = serialiser.analyse(t, vectors, rate, words, VDD, REQUIREMENTS, paths)
    assert result.failures == 0

    # Rank 1 sees d change half a period before its edge plus the 100 ps clock delay less 150 ps
    rank1_setup = [m for m in result.margins if m.rank == 1 and m.kind == "setup"]
    assert min(m.pins for m in rank1_setup) == pytest.approx(rate.period / 2 - 50e-12, abs=2 * PS)

    # Rank 2's bit 0 holds only rank 1's 80 ps clock-to-q
    rank2_hold = [m for m in result.margins if m.rank == 2 and m.kind == "hold"]
    worst = serialiser.least(rank2_hold)
    assert worst.pins == pytest.approx(80e-12, abs=2 * PS)
    assert worst.bit == 0
    assert worst.margin == pytest.approx(80e-12 - REQUIREMENTS[("rank2", worst.polarity)].hold_s, abs=2 * PS)
    assert result.sampling.min() == pytest.approx(rate.period / 2 + 100e-12, abs=2 * PS)


def test_whole_rate_counts_a_wrong_bit():
    rate = rates.RATE_2G
    words = serialiser.bench_words(rate)
    t, vectors = synthetic_run(rate, words, flip=(2, 1, 9))
    result = serialiser.analyse(t, vectors, rate, words, VDD, REQUIREMENTS, {"rise": (0.0, 0), "fall": (0.0, 0)})
    assert result.failures == 1
    assert "stream 2 bit 1 word 2 group 1: q" in result.wrong[0]


def test_whole_rate_fails_on_a_missing_node():
    rate = rates.RATE_2G
    words = serialiser.bench_words(rate)
    t, vectors = synthetic_run(rate, words)
    del vectors["xstream3.p2"]
    with pytest.raises(serialiser.SerialiserError, match="saved no"):
        serialiser.analyse(t, vectors, rate, words, VDD, REQUIREMENTS, {"rise": (0.0, 0), "fall": (0.0, 0)})


# AND-OR probe


def probe_run(rate, delays):
    """Probe ports switching as scheduled and each rank 1 d pin after them by delays[(port, polarity)]"""
    schedule = serialiser.probe_schedule(rate)
    stop = schedule[-1][-1] + 1e-9
    vectors = {}
    fine = np.arange(0.0, stop, 1e-12)
    pins = {j: [] for j in range(4)}
    for g, _, rise, fall, _ in schedule:
        for j in range(4):
            port = 4 * g + j
            _, vectors[f"probe_d{port}"] = ramp_wave([rise + 50e-12, fall + 50e-12], 0, stop)
            pins[j] += [rise + 50e-12 + delays.get((port, "rise"), 100e-12),
                        fall + 50e-12 + delays.get((port, "fall"), 100e-12)]
    for port in range(4 * len(schedule), rate.word_bits):
        vectors[f"probe_d{port}"] = np.zeros(fine.size)
    for j in range(4):
        _, vectors[f"xprobe.r{j}"] = ramp_wave(pins[j], 0, stop)
    return fine, vectors


def test_and_or_paths_known_answer():
    rate = rates.RATE_3G
    t, vectors = probe_run(rate, {(13, "rise"): 230e-12, (6, "fall"): 310e-12, (21, "fall"): 290e-12})
    paths = serialiser.and_or_paths(t, vectors, rate, VDD)
    assert paths["rise"][1] == 13 and paths["rise"][0] == pytest.approx(230e-12, abs=PS)
    assert paths["fall"][1] == 6 and paths["fall"][0] == pytest.approx(310e-12, abs=PS)


def test_and_or_paths_without_a_crossing_fail():
    rate = rates.RATE_2G
    t, vectors = probe_run(rate, {})
    vectors["xprobe.r2"] = np.zeros(t.size)
    with pytest.raises(serialiser.SerialiserError, match="no rising crossing of probe rank 1 d pin of bit 2"):
        serialiser.and_or_paths(t, vectors, rate, VDD)
