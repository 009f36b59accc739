"""Skew and spread measurement of the mux4 skew bench"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mux4_skew.sp"
VDD = 1.8
PULSE_DELAY = 0.15e-9
END = 45e-9


def deck_control():
    return DECK.read_text()[DECK.read_text().index(".control"):]


def deck_bits_and_slots():
    """Each rate's serial bits and first slot boundary, read from the deck itself"""
    control = deck_control()
    bits = [[int(bit) for bit in found.split()]
            for found in re.findall(r"^\s*compose bits values (.*)$", control, re.M)]
    slots = [float(found) for found in re.findall(r"^\s*let slot_zero = (\S+)$", control, re.M)]
    assert len(bits) == 2 and len(slots) == 2, "the deck holds one pattern for each rate"
    return {2: (bits[0], slots[0]), 3: (bits[1], slots[1])}


@dataclass
class Rate:
    """Known timing of one rate's synthetic outputs"""

    latency: float
    sb_late_on_rise: float = 0.0
    sb_late_on_fall: float = 0.0
    per_run_bit: float = 0.0
    node_delay: float = 40e-12
    node_per_run_bit: float = 0.0
    last_edge_extra: float = 0.0
    faults: set = field(default_factory=set)


def runs_before(bits):
    """Length of the run of equal bits that ends just before each bit"""
    lengths = []
    for k in range(len(bits)):
        length = 0
        while k - length - 1 >= 0 and bits[k - length - 1] == bits[k - 1]:
            length += 1
        lengths.append(max(length, 1))
    return lengths


def pwl(name, plus, minus, steps, start_level, scale, edge=40e-12):
    """PWL from (time, level) steps with a linear edge centred on each, scaled by a parameter"""
    points = [(0.0, start_level)]
    level = start_level
    for time, new_level in steps:
        points += [(time - edge / 2, level), (time + edge / 2, new_level)]
        level = new_level
    points.append((END, level))
    text = " ".join(f"{t * 1e12:.3f}p {{{scale}*{v:.4f}}}" for t, v in points)
    return f"{name} {plus} {minus} pwl({text})"


def waveforms(rate, timing, bits, slot_zero):
    """Steps of p0..p3, s, sb, xs and xsb for one rate"""
    ui = 1e-9 / rate

    def bit(k):
        return bits[k] if 0 <= k < len(bits) else 0

    def pulse_rise(k):
        return slot_zero + k * ui + PULSE_DELAY

    pulses = {i: [] for i in range(4)}
    for k in range(-40, len(bits) + 8):
        rise = pulse_rise(k)
        if rise - ui > 0:
            pulses[(k + 1) % 4] += [(rise, VDD), (rise + ui + 15e-12, 0.0)]

    runs = runs_before([bit(k) for k in range(len(bits) + 1)])
    edges = [k for k in range(len(bits) + 1) if bit(k) != bit(k - 1)]
    last = max(k for k in edges if k < len(bits))
    inverted = "inverted" in timing.faults
    s, sb, node = [], [], []
    for k in edges:
        value = bit(k) ^ inverted
        extra = timing.per_run_bit * (runs[k] - 1) + (timing.last_edge_extra if k == last else 0)
        time = pulse_rise(k) + timing.latency + extra
        offset = timing.sb_late_on_rise if value else timing.sb_late_on_fall
        s.append((time - offset / 2, VDD * value))
        sb.append((time + offset / 2, VDD * (1 - value)))
        node_time = pulse_rise(k) + timing.node_delay + timing.node_per_run_bit * (runs[k] - 1)
        node.append((node_time, 1.4 - 0.4 * value))
    start = bit(-1) ^ inverted
    return pulses, s, sb, node, start


def synthetic_deck(timing_2g, timing_3g):
    """Pulses, outputs and summing nodes that follow each rate's bits with known timing

    Every node is two PWL sources in series, one for each rate, and the deck's rate3g
    parameter zeroes the one that is not running. The summing nodes sit in a subcircuit
    named as the bench names mux4, so the deck probes them as it probes the real ones.
    """
    patterns = deck_bits_and_slots()
    lines = ["* synthetic mux4 skew bench", f".param vdd={VDD}", ".param rate3g=0",
             ".csparam supply={vdd}", "vmux vdd_mux 0 {vdd}", "rmux vdd_mux 0 2k"]
    nodes = {}
    for rate, timing, scale in ((2, timing_2g, "(1-rate3g)"), (3, timing_3g, "rate3g")):
        bits, slot_zero = patterns[rate]
        pulses, s, sb, node, start = waveforms(rate, timing, bits, slot_zero)
        for i in range(4):
            nodes.setdefault(f"p{i}", []).append((pulses[i], 0.0, scale))
        nodes.setdefault("s", []).append((s, VDD * start, scale))
        if "sb_stuck" in timing.faults:
            nodes.setdefault("sb", []).append(([], 0.0, scale))
        else:
            nodes.setdefault("sb", []).append((sb, VDD * (1 - start), scale))
        if "node_stuck" in timing.faults:
            nodes.setdefault("xs", []).append(([], 0.8, scale))
        else:
            nodes.setdefault("xs", []).append((node, 1.4 - 0.4 * start, scale))
        node_complement = [(time, 2.4 - level) for time, level in node]
        nodes.setdefault("xsb", []).append((node_complement, 1.0 + 0.4 * start, scale))

    top, inner = [], []
    for name, parts in nodes.items():
        target = inner if name in ("xs", "xsb") else top
        (steps_2g, level_2g, scale_2g), (steps_3g, level_3g, scale_3g) = parts
        target.append(pwl(f"v{name}_2g", f"{name}_2g", "0", steps_2g, level_2g, scale_2g))
        target.append(pwl(f"v{name}_3g", name, f"{name}_2g", steps_3g, level_3g, scale_3g))
        target.append(f"rload_{name} {name} 0 10k")
    lines += top
    lines += [".subckt summing_nodes"] + inner + [".ends", "xmux4 summing_nodes"]
    return "\n".join(lines) + "\n" + deck_control()


def run(tmp_path, timing_2g, timing_3g):
    print("running the skew bench's measurement on synthetic waveforms at both rates")
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(timing_2g, timing_3g))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", result.stdout, re.M))
    return {key: float(value) for key, value in figures.items()}


def test_known_skew_and_spread(tmp_path):
    figures = run(tmp_path, Rate(400e-12, 6e-12, -2e-12), Rate(250e-12, 4e-12, -3e-12))
    assert figures["skew_2g_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["skew_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["delay_min_2g_ps"] == pytest.approx(400.0, abs=1.0)
    assert figures["skew_3g_ps"] == pytest.approx(4.0, abs=0.3)
    assert figures["spread_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["delay_min_3g_ps"] == pytest.approx(250.0, abs=1.0)
    assert figures["node_delay_min_3g_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["node_spread_3g_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["current_2g_ma"] == pytest.approx(0.9, abs=0.01)
    assert figures["current_3g_ma"] == pytest.approx(0.9, abs=0.01)
    assert figures["high_min_3g_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["failures"] == 0


def test_worst_skew_in_either_direction(tmp_path):
    figures = run(tmp_path, Rate(400e-12, 2e-12, -12e-12), Rate(250e-12, 9e-12, -2e-12))
    assert figures["skew_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["skew_3g_ps"] == pytest.approx(9.0, abs=0.3)
    figures = run(tmp_path, Rate(400e-12, 12e-12, -2e-12), Rate(250e-12, 2e-12, -9e-12))
    assert figures["skew_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["skew_3g_ps"] == pytest.approx(9.0, abs=0.3)


def test_spread_follows_the_run_length(tmp_path):
    figures = run(tmp_path, Rate(400e-12, 3e-12, 3e-12),
                  Rate(250e-12, 3e-12, 3e-12, per_run_bit=3e-12, node_per_run_bit=1e-12))
    assert figures["spread_ps"] == pytest.approx(18.0, abs=0.5)
    assert figures["delay_max_3g_ps"] == pytest.approx(268.0, abs=1.0)
    assert figures["node_spread_3g_ps"] == pytest.approx(6.0, abs=0.5)
    assert figures["spread_2g_ps"] == pytest.approx(0.0, abs=0.5)
    figures = run(tmp_path, Rate(400e-12), Rate(250e-12, per_run_bit=-3e-12,
                                                  node_per_run_bit=-1e-12))
    assert figures["spread_ps"] == pytest.approx(18.0, abs=0.5)
    assert figures["delay_min_3g_ps"] == pytest.approx(232.0, abs=1.0)
    assert figures["node_spread_3g_ps"] == pytest.approx(6.0, abs=0.5)


def test_one_late_edge_sets_the_spread(tmp_path):
    figures = run(tmp_path, Rate(400e-12, last_edge_extra=40e-12),
                  Rate(250e-12, last_edge_extra=-25e-12))
    assert figures["spread_2g_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["spread_ps"] == pytest.approx(25.0, abs=0.5)


def test_latency_over_a_unit_interval(tmp_path):
    figures = run(tmp_path, Rate(650e-12, 6e-12, -2e-12), Rate(420e-12, 5e-12))
    assert figures["skew_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["skew_3g_ps"] == pytest.approx(5.0, abs=0.3)
    assert figures["failures"] == 0


@pytest.mark.parametrize("rate", [2, 3])
def test_missing_output_fails(tmp_path, rate):
    broken = Rate(400e-12 if rate == 2 else 250e-12, faults={"sb_stuck"})
    good = Rate(400e-12 if rate == 3 else 250e-12)
    figures = run(tmp_path, *((broken, good) if rate == 2 else (good, broken)))
    assert figures[f"skew_{rate}g_ps"] == pytest.approx(1000.0)
    assert figures[f"spread_{rate}g_ps"] == pytest.approx(1000.0)
    assert figures["failures"] > 0


def test_missing_summing_node_crossing_fails(tmp_path):
    figures = run(tmp_path, Rate(400e-12), Rate(250e-12, faults={"node_stuck"}))
    assert figures["node_spread_3g_ps"] == pytest.approx(1000.0)
    assert figures["spread_ps"] == pytest.approx(1000.0)
    assert figures["failures"] > 0


@pytest.mark.parametrize("rate", [2, 3])
def test_wrong_data_fails(tmp_path, rate):
    broken = Rate(400e-12 if rate == 2 else 250e-12, faults={"inverted"})
    good = Rate(400e-12 if rate == 3 else 250e-12)
    figures = run(tmp_path, *((broken, good) if rate == 2 else (good, broken)))
    assert figures["failures"] > 0
