"""Skew measurement of the mux4 skew bench"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mux4_skew.sp"
VDD = 1.8
UI = 0.5e-9
BITS = [int(bit) for bit in "111011100110010101011111110000001000001100001010"]


def slot_time(k):
    """Rising crossing of the pulse that opens slot k"""
    return 12.3e-9 + k * UI + 0.2e-9


def bit(k):
    return BITS[k] if 0 <= k < len(BITS) else 0


def pwl(name, node, transitions, start_level, edge=40e-12):
    """PWL from (time, level) steps with a linear edge centred on each time"""
    points = [(0.0, start_level)]
    level = start_level
    for time, new_level in transitions:
        points += [(time - edge / 2, level), (time + edge / 2, new_level)]
        level = new_level
    points.append((40e-9, level))
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def synthetic_deck(latency, sb_late_on_rise, sb_late_on_fall, last_edge_extra=0.0,
                   sb_stuck=False, inverted=False):
    """Pulses p0..p3 and outputs s and sb that follow the bits with known timing"""
    lines = ["* synthetic mux4 skew bench", f".param vdd={VDD}", ".csparam supply={vdd}",
             "vmux vdd_mux 0 {vdd}", "rmux vdd_mux 0 2k"]

    # Pulse i opens slot k when (k + 1) mod 4 = i, and overlaps the next one by 20 ps
    for i in range(4):
        steps = []
        for k in range(-22, 56):
            if (k + 1) % 4 == i:
                steps += [(slot_time(k), VDD), (slot_time(k) + UI + 20e-12, 0.0)]
        lines.append(pwl(f"vp{i}", f"p{i}", steps, 0.0))

    # s follows the bits after the latency, sb on its own offsets
    edges = [k for k in range(-1, len(BITS) + 1) if bit(k) != bit(k - 1)]
    last = max(k for k in edges if 1 <= k < len(BITS))
    s_steps, sb_steps = [], []
    for k in edges:
        value = bit(k) ^ inverted
        time = slot_time(k) + latency
        offset = sb_late_on_rise if value else sb_late_on_fall
        if k == last:
            offset += last_edge_extra
        s_steps.append((time, VDD * value))
        sb_steps.append((time + offset, VDD * (1 - value)))
    lines.append(pwl("vs", "s", s_steps, VDD * (bit(-2) ^ inverted)))
    if sb_stuck:
        lines.append("vsb sb 0 0")
    else:
        lines.append(pwl("vsb", "sb", sb_steps, VDD * (1 - (bit(-2) ^ inverted))))
    control = DECK.read_text()
    control = control[control.index(".control"):]
    return "\n".join(lines) + "\n" + control


def run(tmp_path, *args, **kwargs):
    print("running the skew bench's measurement on synthetic waveforms")
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(*args, **kwargs))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", result.stdout, re.M))
    return {key: float(value) for key, value in figures.items()}


def test_known_skew(tmp_path):
    figures = run(tmp_path, 400e-12, 6e-12, -2e-12)
    assert figures["skew_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["delay_min_ps"] == pytest.approx(399.0, abs=1.5)
    assert figures["delay_max_ps"] == pytest.approx(403.0, abs=1.5)
    assert figures["current_ma"] == pytest.approx(0.9, abs=0.01)
    assert figures["high_min_v"] == pytest.approx(VDD, abs=0.01)
    assert figures["failures"] == 0


def test_worst_edge_in_either_direction(tmp_path):
    figures = run(tmp_path, 400e-12, 2e-12, -12e-12)
    assert figures["skew_ps"] == pytest.approx(12.0, abs=0.3)
    figures = run(tmp_path, 400e-12, 12e-12, -2e-12)
    assert figures["skew_ps"] == pytest.approx(12.0, abs=0.3)


def test_one_late_edge_sets_the_skew(tmp_path):
    figures = run(tmp_path, 400e-12, 3e-12, 3e-12, last_edge_extra=6e-12)
    assert figures["skew_ps"] == pytest.approx(9.0, abs=0.3)


def test_latency_over_a_unit_interval(tmp_path):
    figures = run(tmp_path, 650e-12, 6e-12, -2e-12)
    assert figures["skew_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["failures"] == 0


def test_missing_output_fails(tmp_path):
    figures = run(tmp_path, 400e-12, 6e-12, -2e-12, sb_stuck=True)
    assert figures["skew_ps"] == pytest.approx(1000.0)
    assert figures["failures"] > 0


def test_wrong_data_fails(tmp_path):
    figures = run(tmp_path, 400e-12, 6e-12, -2e-12, inverted=True)
    assert figures["failures"] > 0


def test_spread_known(tmp_path):
    figures = run(tmp_path, 400e-12, 6e-12, -2e-12)
    assert figures["spread_ps"] == pytest.approx(4.0, abs=0.5)
    figures = run(tmp_path, 400e-12, 3e-12, 3e-12, last_edge_extra=40e-12)
    assert figures["spread_ps"] == pytest.approx(20.0, abs=0.5)
    figures = run(tmp_path, 400e-12, 3e-12, 3e-12, last_edge_extra=-40e-12)
    assert figures["spread_ps"] == pytest.approx(20.0, abs=0.5)


def test_spread_missing_fails(tmp_path):
    figures = run(tmp_path, 400e-12, 6e-12, -2e-12, sb_stuck=True)
    assert figures["spread_ps"] == pytest.approx(1000.0)
