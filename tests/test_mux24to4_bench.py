"""Rank margins of the mux24to4 bench"""

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mux24to4_tb.sp"
VDD = 1.8
EDGE = 20e-12
STREAMS = ["xs0", "xs1", "xs2", "xs3"]
PERIODS = {"2g": 2e-9, "3g": 4e-9 / 3}
GROUPS = {"2g": 4, "3g": 6}
WORDS = 4

# ck0 crosses mid-supply at 2.1 ns and every period after it, and sel0 opens 200 ps later
CK0 = 2.1e-9
SEL_DELAY = 0.2e-9

# the block's own clock buffers delay each phase this long on its way to the flops
BUFFER = 100e-12

# rank 2 samples bit j this many slots after rank 1's ck180 edge, on these phases
OFFSETS = [4, 1, 2, 3]
PHASES = [180, 270, 0, 90]


def deck_control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def deck_pins():
    """Each rate's pin values, read from the deck itself"""
    found = dict(re.findall(r"^compose pins_(\w+) values (.*)$", deck_control(), re.M))
    assert sorted(found) == ["2g", "3g"], "the deck holds one pattern for each rate"
    return {rate: [int(bit) for bit in values.split()] for rate, values in found.items()}


@dataclass
class Timing:
    """Known timing of one rate's synthetic waveforms, in seconds"""

    rank1_setup: float = 300e-12
    rank1_clock_to_q: float = 200e-12
    rank2_clock_to_q: float = 150e-12
    late: dict = field(default_factory=dict)
    faults: set = field(default_factory=set)


def pwl(steps, start):
    """PWL text from (time, level) steps with a linear edge centred on each"""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(steps):
        if new != level:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.5e} {value * VDD:g}" for time, value in points) + ")"


def clock_edges(rate, phase):
    period = PERIODS[rate]
    return [CK0 + phase / 360 * period + k * period for k in range(int(40e-9 / period))]


def pulse(rate, phase, delay=0.0):
    period = PERIODS[rate]
    start = CK0 + phase / 360 * period + delay - EDGE / 2
    return f"pulse(0 {VDD} {start:.5e} {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})"


def windows(rate):
    """(word, group, rank 1 edge at the flops) of every select window from word 0 on"""
    period = PERIODS[rate]
    return [(word, group, CK0 + 8e-9 * (word + 1) + (group + 0.5) * period + BUFFER)
            for word in range(WORDS) for group in range(GROUPS[rate])]


def stream_sources(rate, stream, timing, pins):
    """Sources of r, m, q and qb for one stream"""
    slot = PERIODS[rate] / 4
    mux = []
    outer = []
    for bit in range(4):
        r_steps, m_steps, q_steps = [], [], []
        for word, group, edge in windows(rate):
            value = pins[24 * word + 4 * group + bit]
            key = (stream, word, group, bit)
            setup = timing.rank1_setup - timing.late.get(("r",) + key, 0.0)
            if ("r_stuck",) + key not in timing.faults:
                r_steps.append((edge - setup, value))
            m_steps.append((edge + timing.rank1_clock_to_q + timing.late.get(("m",) + key, 0.0), value))
            capture_pin = edge + OFFSETS[bit] * slot - BUFFER
            q_value = 1 - value if ("q_wrong",) + key in timing.faults else value
            q_steps.append((capture_pin + timing.rank2_clock_to_q, q_value))
        first = pins[bit]
        mux.append(f"vr{bit} r{bit} 0 {pwl(r_steps, first)}")
        mux.append(f"vm{bit} m{bit} 0 {pwl(m_steps, first)}")
        outer.append(f"vq{bit} q{bit} 0 {pwl(q_steps, first)}")
        outer.append(f"vqb{bit} qb{bit} 0 {pwl([(t, 1 - v) for t, v in q_steps], 1 - first)}")
    for phase in PHASES:
        mux.append(f"vck{phase} ck{phase}_buffered 0 {pulse(rate, phase, BUFFER)}")
    name = f"{stream}_{rate}"
    return ([f".subckt mux_{name} vss"] + mux + [".ends",
            f".subckt stream_{name} vss", f"xmux vss mux_{name}"] + outer + [".ends",
            f"{name} 0 stream_{name}"])


def synthetic_deck(timings, drop_stream=None, sel0_stuck=None):
    pins = deck_pins()
    lines = ["* synthetic mux24to4 waveforms", f".param vdd={VDD}", ".csparam supply={vdd}"]
    for rate, timing in timings.items():
        for phase in (0, 90, 180, 270):
            lines.append(f"vckr{phase}_{rate} ckr{phase}_{rate} 0 {pulse(rate, phase)}")
        opens = [(CK0 + 8e-9 * (word + 1) + SEL_DELAY, 1) for word in range(WORDS)]
        closes = [(time + PERIODS[rate], 0) for time, _ in opens]
        steps = [] if rate == sel0_stuck else opens + closes
        lines.append(f"vsel0_{rate} sel0_{rate} 0 {pwl(steps, 0)}")
        for stream in STREAMS:
            if stream != drop_stream:
                lines += stream_sources(rate, stream, timing, pins[rate])
    return "\n".join(lines) + "\n" + deck_control()


def run(tmp_path, timings, **options):
    """Figures and failure count that the deck's checks print for the synthetic waveforms"""
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(timings, **options))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    text = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    return figures, text


def first_moving_window(rate, bit, stream="xs0"):
    """A window, after the first, whose bit differs from the window before it"""
    pins = deck_pins()[rate]
    found = windows(rate)
    for (word, group, _), (last_word, last_group, _) in zip(found[1:], found):
        if word < 3 and pins[24 * word + 4 * group + bit] != pins[24 * last_word + 4 * last_group + bit]:
            return (stream, word, group, bit)
    raise AssertionError("the deck's pattern never moves this bit")


def test_known_margins(tmp_path):
    print("checking margins of waveforms with known timing")
    figures, text = run(tmp_path, {"2g": Timing(), "3g": Timing()})
    assert figures["failures"] == 0, text
    for rate in ("2g", "3g"):
        period = PERIODS[rate]
        assert figures[f"rank1_setup_margin_ps_{rate}"] == pytest.approx(300, abs=1)
        assert figures[f"rank1_hold_margin_ps_{rate}"] == pytest.approx(1e12 * period - 300, abs=1)
        assert figures[f"rank2_setup_margin_ps_{rate}"] == pytest.approx(1e12 * period / 4 - 200, abs=1)
        assert figures[f"rank2_hold_margin_ps_{rate}"] == pytest.approx(200, abs=1)
        assert figures[f"clock_to_q_max_ps_{rate}"] == pytest.approx(150, abs=1)


def test_margins_follow_the_flops_clock(tmp_path, monkeypatch):
    print("checking that the margins are timed at the flops' clock, not the clock pin")
    monkeypatch.setattr(sys.modules[__name__], "BUFFER", 160e-12)
    figures, text = run(tmp_path, {"2g": Timing(), "3g": Timing()})
    assert figures["failures"] == 0, text
    assert figures["rank1_setup_margin_ps_3g"] == pytest.approx(300, abs=1)
    assert figures["rank2_setup_margin_ps_3g"] == pytest.approx(1e12 * PERIODS["3g"] / 4 - 200, abs=1)
    assert figures["clock_to_q_max_ps_3g"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("stream", ["xs0", "xs3"])
def test_worst_margin_in_any_stream(tmp_path, stream):
    print(f"checking that one late move in {stream} sets the worst margins")
    late_r = ("r",) + first_moving_window("2g", 2, stream)
    late_m = ("m",) + first_moving_window("3g", 1, stream)
    figures, text = run(tmp_path, {"2g": Timing(late={late_r: 180e-12}),
                                   "3g": Timing(late={late_m: 60e-12})})
    assert figures["failures"] == 0, text
    assert figures["rank1_setup_margin_ps_2g"] == pytest.approx(120, abs=1)
    assert figures["rank1_setup_margin_ps_3g"] == pytest.approx(300, abs=1)
    assert figures["rank2_setup_margin_ps_3g"] == pytest.approx(1e12 * PERIODS["3g"] / 4 - 260, abs=1)
    assert figures["rank2_setup_margin_ps_2g"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("rate", ["2g", "3g"])
def test_margin_under_target_fails(tmp_path, rate):
    print(f"checking that a 40 ps rank 1 setup fails at {rate}")
    figures, text = run(tmp_path, {rate: Timing(rank1_setup=40e-12),
                                   **{other: Timing() for other in PERIODS if other != rate}})
    assert figures[f"rank1_setup_margin_ps_{rate}"] == pytest.approx(40, abs=1)
    assert figures["failures"] >= 1
    assert "rank 1 setup margin missing or under 50 ps" in text


def test_missing_move_fails(tmp_path):
    print("checking that a rank 1 input that does not move fails")
    stuck = ("r_stuck",) + first_moving_window("3g", 0, "xs2")
    figures, text = run(tmp_path, {"2g": Timing(), "3g": Timing(faults={stuck})})
    assert figures["failures"] >= 1
    assert "rank 1 input of bit 0 did not move" in text


def test_wrong_q_fails(tmp_path):
    print("checking that a wrong q fails")
    wrong = ("q_wrong", "xs1", 1, 3, 2)
    figures, text = run(tmp_path, {"2g": Timing(faults={wrong}), "3g": Timing()})
    assert figures["failures"] >= 1
    assert "wrong q2 in xs1 for word 1 group 3 at 2g" in text


def test_missing_window_fails(tmp_path):
    print("checking that a select line that never opens fails")
    figures, text = run(tmp_path, {"2g": Timing(), "3g": Timing()}, sel0_stuck="3g")
    assert figures["failures"] >= 1
    assert "sel0 window of word 0 missing" in text


def test_missing_stream_fails(tmp_path):
    print("checking that a missing stream stops the checks")
    figures, text = run(tmp_path, {"2g": Timing(), "3g": Timing()}, drop_stream="xs2")
    assert "no such vector" in text or figures.get("failures", 0) >= 1
