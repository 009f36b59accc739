"""3 Gb/s lane bench tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from jurtex import rates, symstream

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

specification = importlib.util.spec_from_file_location("lane3g_bench", ROOT / "benches" / "lane3g.py")
lane3g_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lane3g_bench)
lane = lane3g_bench.lane

VDD = 1.8
RATE = rates.RATE_3G


# Words of the two runs
def test_training_and_equalised_words():
    training, equalised = lane3g_bench.TRAINING, lane3g_bench.EQUALISED

    # Nine words for training, 96 samples after 4 words of pre-roll
    assert training.words == 9 and training.first_bit == 96 and training.measured_bits == 96

    # Eleven words for the 8-tap run, 127 measured bits in 6 words
    assert equalised.words == 11 and equalised.measured_words == 6
    start, stop, bits = equalised.energy_window()
    assert stop - start == pytest.approx(48e-9) and bits == 144
    assert equalised.first_window() == pytest.approx(7 * 4e-9 / 3)


def test_tap_names_cover_the_eight_taps():
    assert lane3g_bench.TAP_NAMES == ["pre", "main", "post1", "post2", "post3", "post4", "post5", "post6"]


# Sources at 3 Gb/s
def test_clock_phases_at_750_mhz():
    lines = lane.clock_sources(VDD, RATE)
    assert lines[0].endswith("1303.3p 60p 60p 606.7p 1333.333p)")
    assert "1636.7p" in lines[2]


def test_sym_launch_at_3g_known_answer():
    words = [[0] * 96, [1] * 96, [0] * 96]
    fall, rise = 1.2e-9, 1.1e-9
    latency = 0.42e-9
    windows = RATE.first_window() + 8e-9 * np.arange(-1, 4)
    found = lane.framing.Framing(RATE, windows + latency, windows - 4e-9 + latency, {"rise": 0.1e-9, "fall": 0.1e-9})
    lines = lane.sym_sources(words, VDD, found, {"fall": fall, "rise": rise}, RATE)
    window = RATE.first_window() + latency - 0.1e-9

    # Groups 0 and 1 on wclk's fall half a word before their window, groups 2 to 5 on its rise
    for port in (0, 7, 24, 79):
        assert changes(lines, f"sym{port}") == pytest.approx([window - 4e-9 + fall, window + 4e-9 + fall], abs=0.1e-12)
    for port in (8, 23, 32, 95):
        assert changes(lines, f"sym{port}") == pytest.approx([window + rise, window + 8e-9 + rise], abs=0.1e-12)

    # Every input switches, so nothing is held
    assert not any("held" in line for line in lines)
    assert not any("held" in node for node in lane.sym_nodes(RATE))
    assert sum(node.startswith("held") for node in lane.sym_nodes(rates.RATE_2G)) == 32


def test_deck_drives_the_rate_pin_high():
    words = [[0] * 96] * 3
    windows = RATE.first_window() + 8e-9 * np.arange(-1, 4)
    found = lane.framing.Framing(RATE, windows + 0.4e-9, windows - 3.6e-9, {"rise": 0.1e-9, "fall": 0.1e-9})
    text = lane.deck("off", words, found, {"fall": 1e-9, "rise": 1e-9}, [8, 8], [8, 8], 1e-8, 2e-8, "h.spice", [],
                     VDD, None, RATE)
    assert "vrate ratesrc 0 1.8" in text
    assert "v(xdatapath.xwclkgen.xsync1.slave)=0" in text


# Analog share at 3 Gb/s
def test_analog_share_at_3g_known_answer():
    figures = {"pull_up": 0.018, "pull_down": 0.009, "idle": 2e-7, "decision": 3e-13}
    schedule = symstream.Schedule(words=4096, pull_up_words=64, pull_down_words=128, decisions=16)

    # The same power over a third more bits a second, and 16 decisions in 98,304 bits
    power = VDD * (0.018 / 64 + 0.009 / 32 + 2e-7 * 61 / 64)
    expected = (power / 3e9 + 3e-13 * 16 / 98304) * 1e12
    assert lane.analog_share(figures, schedule, VDD, RATE) == pytest.approx(expected, rel=1e-9)
    assert lane.analog_share(figures, schedule, VDD) == pytest.approx(expected * 1.5, rel=1e-3)


# Stream words
def test_stream_words_too_short():
    stream = symstream.Stream("off", [[0] * 96] * 8)
    with pytest.raises(lane.LaneError):
        lane3g_bench.stream_words(stream, 2, lane3g_bench.TRAINING, "off")


def test_stream_words_start_with_the_word_before():
    stream = symstream.Stream("off", [[index] for index in range(20)])
    chosen = lane3g_bench.stream_words(stream, 3, lane3g_bench.TRAINING, "off")
    assert chosen[0] == [2] and len(chosen) == 10


def changes(lines, name):
    line = next(line for line in lines if line.startswith(f"v{name} "))
    values = line[line.index("PWL(") + 4:-1].split()
    points = [(float(values[k][:-1]) * 1e-12, float(values[k + 1])) for k in range(0, len(values), 2)]
    return [when for (when, level), (_, following) in zip(points[1:], points[2:]) if following != level]
