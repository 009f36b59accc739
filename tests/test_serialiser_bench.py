"""Serialiser bench tests"""

import importlib.util
import re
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


@pytest.mark.parametrize("shape", [(7, 63), (7,), (7, 96)])
def test_coverage_of_words_of_the_wrong_shape_fails(shape):
    with pytest.raises(serialiser.SerialiserError, match="rows of 64 bits"):
        serialiser.coverage_gaps(np.zeros(shape, dtype=int), rates.RATE_2G)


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


def test_crossings_known_answer():
    # Up through mid-supply at 0.5 ns, down at 2.25 ns
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, VDD, VDD, -VDD])
    times, rising = serialiser.crossings(t, v, VDD / 2)
    assert times == pytest.approx([0.5e-9, 2.25e-9], abs=1e-15)
    assert list(rising) == [True, False]


def test_margins_take_the_last_crossing_before_and_the_first_after():
    # d glitches before the edge at 3 ns and again after it
    edges = np.array([1e-9, 3e-9, 5e-9])
    t, d = ramp_wave([2.5e-9, 2.7e-9, 2.9e-9, 3.3e-9, 3.4e-9, 4.0e-9], 0)
    found = serialiser.crossings(t, d, VDD / 2)
    margins = serialiser.flop_margins(found, edges, [0, 1, 0], 0, 2e-9, REQUIREMENTS, "rank1", "flop")
    setup = {m[0]: m for m in margins if m[1] == "setup"}
    hold = {m[0]: m for m in margins if m[1] == "hold"}
    assert setup[1][2] == "rise" and setup[1][4] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert hold[1][2] == "fall" and hold[1][4] == pytest.approx(300 * PS, abs=0.5 * PS)
    assert hold[1][3] == pytest.approx(330 * PS, abs=0.5 * PS)
    assert setup[2][2] == "fall" and setup[2][4] == pytest.approx(1000 * PS, abs=0.5 * PS)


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


def rate_result(margins, sampling=(1.2e-9, 1.3e-9), paths=None):
    paths = paths or {"rise": (200e-12, 3), "fall": (250e-12, 5)}
    return serialiser.RateResult(rates.RATE_2G, 0, [], margins, np.array(sampling), paths)


# Earliest sampling 1200 ps less the path less rank 1's setup, 20 ps rising and 40 ps falling:
# 980 and 910 ps in the first case, 930 and 960 ps in the second
@pytest.mark.parametrize("paths, expected", [({"rise": (200e-12, 3), "fall": (250e-12, 5)}, 910e-12),
                                             ({"rise": (250e-12, 3), "fall": (200e-12, 5)}, 930e-12)])
def test_settle_by_takes_the_tighter_polarity(paths, expected):
    result = rate_result([margin(1e-9)], sampling=(1.3e-9, 1.2e-9, 1.25e-9), paths=paths)
    assert serialiser.settle_by(result, REQUIREMENTS) == pytest.approx(expected, abs=1e-15)


def full_margin(rank, kind, value, stream):
    return serialiser.Margin("2g", stream, rank, 1, kind, "fall", 2, 3, value, value + 10e-12)


@pytest.mark.parametrize("values", [(70e-12, 120e-12), (120e-12, 70e-12)])
def test_summary_gives_the_least_of_each_rank_and_kind(values):
    margins = [full_margin(rank, kind, value + rank * 1e-12 + (kind == "hold") * 2e-12, stream)
               for rank in (1, 2) for kind in ("setup", "hold") for stream, value in enumerate(values)]
    lines = rate_result(margins, sampling=(1.25e-9, 1.3e-9, 1.2e-9)).summary()
    assert "serialiser: 2g: rank 1 samples 1200.0 to 1300.0 ps after the ck0 edge that opens its group's window" \
        in lines
    stream = values.index(min(values))
    assert f"serialiser: 2g: least margin 71.0 ps, rank 1 setup of stream {stream} bit 1 on a falling d, " \
           "word 2 group 3, 81.0 ps at the pins" in lines
    for rank in (1, 2):
        for kind in ("setup", "hold"):
            value = 70 + rank + (kind == "hold") * 2
            assert (f"serialiser: 2g: rank {rank} {kind} least {value:.1f} ps net, {value + 10:.1f} ps at the pins, "
                    "over 2 captures") in lines


def test_sampling_instants_known_answer():
    # ck0 at the lane's pin 30 ps after each window's source edge; rank 1's edge 523 ps after that
    rate = rates.RATE_3G
    groups = rate.word_bits // 4
    openings = np.array([[serialiser.window(rate, n) + g * rate.period for g in range(groups)] for n in range(3)])
    t, ck0 = clock_wave(np.arange(rate.period, openings.max() + 2 * rate.period, rate.period) + 30e-12,
                        rate.period / 2, openings.max() + 3 * rate.period)
    instants = serialiser.sampling_instants(t, ck0, openings + 553e-12, rate, VDD)
    assert instants.shape == (3, groups)
    assert instants == pytest.approx(np.full((3, groups), 523e-12), abs=0.5 * PS)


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


def write_raw(path, vectors):
    """A binary ngspice raw file of real vectors, the first its scale"""
    names = list(vectors)
    lines = ["Title: serialiser", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def raw_vectors(rate):
    """Three points of every saved node, each node's values its index"""
    vectors = {"time": np.array([0.0, 1e-9, 2e-9])}
    for index, name in enumerate(serialiser.saved_nodes(rate)):
        vectors[f"v({name})"] = np.full(3, float(index))
    return vectors


def test_raw_file_gives_every_saved_node(tmp_path):
    rate = rates.RATE_3G
    path = tmp_path / "serialiser.raw"
    write_raw(path, raw_vectors(rate))
    t, vectors = serialiser.read_run(path, rate)
    nodes = serialiser.saved_nodes(rate)
    assert t == pytest.approx([0.0, 1e-9, 2e-9])
    assert set(vectors) == set(nodes)
    assert vectors[nodes[7]] == pytest.approx([7.0] * 3)
    assert "xstream3.xmux24.m3" in vectors and "probe_d23" in vectors


@pytest.mark.parametrize("left_out", ["v(xstream2.q1)", "v(probe_d15)", "time"])
def test_raw_file_without_a_vector_fails(tmp_path, left_out):
    vectors = raw_vectors(rates.RATE_2G)
    del vectors[left_out]
    if left_out == "time":
        vectors = {"v(scale)": np.array([0.0, 1e-9, 2e-9]), **vectors}
    path = tmp_path / "serialiser.raw"
    write_raw(path, vectors)
    with pytest.raises(serialiser.SerialiserError, match=f"holds no {re.escape(left_out)}$"):
        serialiser.read_run(path, rates.RATE_2G)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "serialiser.raw"
    write_raw(path, raw_vectors(rates.RATE_2G))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(serialiser.SerialiserError, match="truncated"):
        serialiser.read_run(path, rates.RATE_2G)


def test_level_bit():
    assert serialiser.level_bit(1.7, VDD) == 1
    assert serialiser.level_bit(0.1, VDD) == 0
    assert serialiser.level_bit(0.9, VDD) is None


# A whole rate on synthetic waveforms


def synthetic_run(rate, words, flip=None, clock_to_q=80e-12):
    """Ideal waveforms of every saved node: clocks at their nominal edges, data as the bits say

    flip = (stream, bit, capture) turns q's bit for that capture; rank 1's output follows
    its clock pin by clock_to_q.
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
            captured = nominal + 100e-12 + clock_to_q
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


@pytest.mark.parametrize("early, late", [(310e-12, 290e-12), (290e-12, 310e-12)])
def test_and_or_paths_take_the_latest_in_either_order(early, late):
    # Port 2 switches before port 21, and either may be the slower, in both directions
    rate = rates.RATE_3G
    t, vectors = probe_run(rate, {(2, "rise"): early, (21, "rise"): late,
                                  (2, "fall"): late + 20e-12, (21, "fall"): early + 20e-12})
    paths = serialiser.and_or_paths(t, vectors, rate, VDD)
    rising, falling = (2, 21) if early > late else (21, 2)
    assert paths["rise"][1] == rising and paths["rise"][0] == pytest.approx(310e-12, abs=PS)
    assert paths["fall"][1] == falling and paths["fall"][0] == pytest.approx(330e-12, abs=PS)


def test_and_or_paths_without_a_probe_node_fail():
    rate = rates.RATE_2G
    t, vectors = probe_run(rate, {})
    del vectors["probe_d9"]
    with pytest.raises(serialiser.SerialiserError, match="saved no probe_d9"):
        serialiser.and_or_paths(t, vectors, rate, VDD)


def test_and_or_paths_without_a_crossing_fail():
    rate = rates.RATE_2G
    t, vectors = probe_run(rate, {})
    vectors["xprobe.r2"] = np.zeros(t.size)
    with pytest.raises(serialiser.SerialiserError, match="no rising crossing of probe rank 1 d pin of bit 2"):
        serialiser.and_or_paths(t, vectors, rate, VDD)


# The whole bench on made-up runs


@dataclass
class MadeUpSetting:
    corner: str = "tt"
    vdd: float = VDD
    temp: float = 27.0


def made_up_bench(monkeypatch, clock_to_q, flip=None, broken=None):
    """main with each rate's run replaced by synthetic waveforms, rank 1's clock-to-q per rate"""
    monkeypatch.setattr(serialiser, "choose_setting", lambda corner, folder: MadeUpSetting())
    monkeypatch.setattr(serialiser.launch, "delays", lambda corner: {"rise": 2.4e-9, "fall": 2.5e-9})
    monkeypatch.setattr(serialiser.launch, "origin", lambda: "a made-up flow")
    monkeypatch.setattr(serialiser, "flop_requirements", lambda setting: REQUIREMENTS)
    monkeypatch.setattr(serialiser, "and_or_paths",
                        lambda t, vectors, rate, vdd: {"rise": (200e-12, 3), "fall": (250e-12, 5)})

    def simulate(setting, rate, delays):
        if rate.name == broken:
            raise serialiser.SerialiserError(f"{rate.name} run: made-up failure")
        words = serialiser.bench_words(rate)
        chosen = flip[1:] if flip and flip[0] == rate.name else None
        t, vectors = synthetic_run(rate, words, chosen, clock_to_q[rate.name])
        return t, vectors, words, 10.0

    monkeypatch.setattr(serialiser, "simulate", simulate)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("clock_to_q, slower", [({"2g": 80e-12, "3g": 60e-12}, "3g"),
                                                ({"2g": 60e-12, "3g": 80e-12}, "2g")])
def test_bench_prints_the_least_margin_over_both_rates(monkeypatch, capsys, clock_to_q, slower):
    made_up_bench(monkeypatch, clock_to_q)
    assert serialiser.main(["--corner", "tt"]) == 0
    text = capsys.readouterr().out

    # Rank 2's bit 0 holds for rank 1's clock-to-q, net of rank 2's rising hold of -5 ps
    found = figures(text)
    assert found["failures"] == "0"
    assert float(found["margin_ps"]) == pytest.approx(65.0, abs=1.0)
    assert "serialiser: least margin 65." in text and f"at {slower}, rank 2 hold of stream" in text
    assert "20.0 CPU s of ngspice" in text


@pytest.mark.parametrize("wrong", ["2g", "3g"])
def test_bench_counts_a_wrong_bit_at_either_rate(monkeypatch, capsys, wrong):
    made_up_bench(monkeypatch, {"2g": 80e-12, "3g": 80e-12}, flip=(wrong, 0, 2, 13))
    assert serialiser.main(["--corner", "tt"]) == 0
    assert figures(capsys.readouterr().out)["failures"] == "1"


@pytest.mark.parametrize("broken", ["2g", "3g"])
def test_bench_with_a_failed_run_prints_no_figures(monkeypatch, capsys, broken):
    made_up_bench(monkeypatch, {"2g": 80e-12, "3g": 80e-12}, broken=broken)
    assert serialiser.main(["--corner", "tt"]) == 1
    text = capsys.readouterr().out
    assert f"serialiser: failed: {broken} run: made-up failure" in text
    assert figures(text) == {}
