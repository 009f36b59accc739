"""Lane bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jurtex import symstream

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lane.py"

specification = importlib.util.spec_from_file_location("lane_bench", BENCH)
lane_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lane_bench)

VDD = 1.8
LOG = """analog_pull_up = 0.018
analog_pull_down = 0.0179
decision_charge     =  -6.4e-13 from=  1.7e-08 to=  5.7e-08
analog_idle = 2e-07
analog_decision_charge = -6.4e-13
"""


# Replica and comparator figures
def test_analog_figures_known_answer():
    figures = lane_bench.analog_figures(LOG, VDD)
    assert figures["pull_up"] == 0.018
    assert figures["pull_down"] == 0.0179
    assert figures["idle"] == 2e-7

    # Four decisions in 40 ns, less 8 fC of idle charge
    assert figures["decision"] == pytest.approx((6.4e-13 - 8e-15) * VDD / 4, rel=1e-9)


def test_analog_share_known_answer():
    figures = {"pull_up": 0.018, "pull_down": 0.009, "idle": 2e-7, "decision": 3e-13}
    schedule = symstream.Schedule(words=4096, pull_up_words=64, pull_down_words=128, decisions=16)

    # Duty 1/64 pulling up, 1/32 pulling down, the rest idle, and 16 decisions in 65,536 bits
    power = VDD * (0.018 / 64 + 0.009 / 32 + 2e-7 * 61 / 64)
    expected = (power * 500e-12 + 3e-13 * 16 / 65536) * 1e12
    assert lane_bench.analog_share(figures, schedule, VDD) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.5065, abs=1e-4)


def test_analog_share_follows_each_phase():
    schedule = symstream.Schedule(words=4096, pull_up_words=64, pull_down_words=128, decisions=16)
    low = {"pull_up": 0.009, "pull_down": 0.018, "idle": 2e-7, "decision": 3e-13}
    high = {"pull_up": 0.018, "pull_down": 0.009, "idle": 2e-7, "decision": 3e-13}
    assert lane_bench.analog_share(low, schedule, VDD) > lane_bench.analog_share(high, schedule, VDD)


@pytest.mark.parametrize("name", ["pull_up", "pull_down", "idle", "decision_charge"])
def test_analog_figures_missing(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(f"analog_{name} "))
    with pytest.raises(lane_bench.LaneError):
        lane_bench.analog_figures(text, VDD)


@pytest.mark.parametrize("old, new", [
    ("analog_pull_up = 0.018", "analog_pull_up = 0.0l8"),
    ("analog_pull_up = 0.018", "analog_pull_up = 1.8e-7"),
    ("analog_idle = 2e-07", "analog_idle = 2e-03"),
    ("analog_idle = 2e-07", "analog_idle = -2e-07"),
    ("analog_decision_charge = -6.4e-13", "analog_decision_charge = 1"),
    ("analog_decision_charge = -6.4e-13", "analog_decision_charge = -6.4e-13\nanalog_decision_charge = -1e-13"),
])
def test_analog_figures_garbled(old, new):
    with pytest.raises(lane_bench.LaneError):
        lane_bench.analog_figures(LOG.replace(old, new), VDD)


# Launch of sym
def source_changes(lines, name):
    """Start times in s of each level change of one PWL source"""
    line = next(line for line in lines if line.startswith(f"v{name} "))
    values = line[line.index("PWL(") + 4:-1].split()
    points = [(float(values[k][:-1]) * 1e-12, float(values[k + 1])) for k in range(0, len(values), 2)]
    return [when for (when, level), (_, following) in zip(points[1:], points[2:]) if following != level]


def framing_of(rate, latency=0.53e-9, words=6):
    """wclk rising latency after each window's ck0 edge and falling half a word earlier"""
    windows = rate.first_window() + 8e-9 * np.arange(-1, words)
    return lane_bench.framing.Framing(rate, windows + latency, windows - 4e-9 + latency,
                                      {"rise": 130e-12, "fall": 160e-12})


@pytest.mark.parametrize("fall, rise", [(3.4e-9, 3.3e-9), (0.9e-9, 1.26e-9)])
def test_sym_launch_known_answer(fall, rise):
    words = [[0] * 64, [1] * 64, [0] * 64]
    latency = 0.53e-9
    lines = lane_bench.sym_sources(words, VDD, framing_of(lane_bench.RATE, latency), {"fall": fall, "rise": rise})
    window = lane_bench.first_window() + latency

    # Groups 0 and 1 on wclk's fall half a word before their window, groups 2 and 3 on its rise,
    # each source early by the buffer's delay for its direction
    for port in (0, 7, 24, 79):
        assert source_changes(lines, f"sym{port}") == pytest.approx(
            [window - 4e-9 + fall - 130e-12, window + 4e-9 + fall - 160e-12], abs=0.1e-12)
    for port in (8, 15, 32, 87):
        assert source_changes(lines, f"sym{port}") == pytest.approx(
            [window + rise - 130e-12, window + 8e-9 + rise - 160e-12], abs=0.1e-12)


def test_sym_launch_needs_both_edges():
    words = [[0] * 64, [1] * 64]
    with pytest.raises(KeyError):
        lane_bench.sym_sources(words, VDD, framing_of(lane_bench.RATE), {"fall": 1e-9})


def test_sym_launch_needs_wclk_edges():
    words = [[0] * 64, [1] * 64, [0] * 64]
    found = framing_of(lane_bench.RATE, words=1)
    with pytest.raises(lane_bench.framing.FramingError):
        lane_bench.sym_sources(words, VDD, found, {"fall": 1e-9, "rise": 1e-9})


# Modes side by side or in series


def test_spans_side_by_side(monkeypatch):
    monkeypatch.setattr(lane_bench, "SPANS", {"8tap": (0.0, 100.0), "off": (40.0, 150.0)})
    assert "side by side for 60 s" in lane_bench.describe_spans(("8tap", "off"))
    monkeypatch.setattr(lane_bench, "SPANS", {"8tap": (40.0, 150.0), "off": (0.0, 100.0)})
    assert "side by side for 60 s" in lane_bench.describe_spans(("8tap", "off"))


def test_spans_in_series(monkeypatch):
    monkeypatch.setattr(lane_bench, "SPANS", {"8tap": (0.0, 100.0), "off": (100.0, 190.0)})
    assert "in series" in lane_bench.describe_spans(("8tap", "off"))
    monkeypatch.setattr(lane_bench, "SPANS", {"8tap": (100.0, 190.0), "off": (0.0, 100.0)})
    assert "in series" in lane_bench.describe_spans(("8tap", "off"))


def test_spans_missing_mode(monkeypatch):
    monkeypatch.setattr(lane_bench, "SPANS", {"8tap": (0.0, 100.0)})
    with pytest.raises(KeyError):
        lane_bench.describe_spans(("8tap", "off"))
