"""Overlap measurement of the pulse overlap bench"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pulsegen_overlap.sp"
VDD = 1.8
FIRST_SLOT = 5.97e-9
DELAY = 200e-12
EDGE = 40e-12


def pulse_steps(rate, overlaps, pulse, never_rises=False, never_falls=False):
    """(time, level) steps of one pulse; slot k's pulse falls overlaps(k) after slot k+1's rises"""
    slot = 1e-9 / rate
    steps = []
    for k in range(-20, 40):
        if k % 4 != pulse:
            continue
        rise = FIRST_SLOT + k * slot + DELAY
        fall = rise + slot + overlaps(k)
        if never_rises:
            continue
        if never_falls and k >= 0:
            steps.append((rise, VDD))
            break
        steps += [(rise, VDD), (fall, 0.0)]
    return steps


def pwl(name, plus, minus, steps, scale):
    """PWL of steps with linear edges, its levels scaled by a parameter expression"""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, new_level in steps:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new_level)]
        level = new_level
    points.append((20e-9, level))
    text = " ".join(f"{t * 1e12:.3f}p {{{scale}*{v:.4f}}}" for t, v in points)
    return f"{name} {plus} {minus} pwl({text})"


def synthetic_deck(overlaps_2g, overlaps_3g, faults=()):
    """Pulses p0..p3 at both rates, chosen by the deck's rate3g parameter

    Each pulse is two PWL sources in series, one for each rate, and the parameter
    zeroes the one that is not running. faults holds (rate, pulse, kind) entries.
    """
    lines = ["* synthetic pulse overlap bench", f".param vdd={VDD}", ".param rate3g=0",
             ".csparam supply={vdd}"]
    for pulse in range(4):
        for rate, overlaps, scale, node, minus in (
                (2, overlaps_2g, "(1-rate3g)", f"p{pulse}_2g", "0"),
                (3, overlaps_3g, "rate3g", f"p{pulse}", f"p{pulse}_2g")):
            kinds = {kind for fault_rate, fault_pulse, kind in faults
                     if fault_rate == rate and fault_pulse == pulse}
            steps = pulse_steps(rate, overlaps, pulse, "never_rises" in kinds,
                                "never_falls" in kinds)
            lines.append(pwl(f"v{node}", node, minus, steps, scale))
        lines.append(f"rload{pulse} p{pulse} 0 10k")
    control = DECK.read_text()
    control = control[control.index(".control"):]
    return "\n".join(lines) + "\n" + control


def run(tmp_path, overlaps_2g, overlaps_3g, faults=()):
    print("running the overlap bench's measurement on synthetic pulses")
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic_deck(overlaps_2g, overlaps_3g, faults))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for name, value in re.findall(r"^([a-z0-9_]+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


def constant(value):
    return lambda k: value


def slots(default, **special):
    """Overlap of every slot, with some measured slots given their own"""
    table = {int(key[4:]): value for key, value in special.items()}
    return lambda k: table.get(k, default)


def test_known_overlap(tmp_path):
    figures = run(tmp_path, constant(12e-12), constant(21e-12))
    assert figures["overlap_ps"] == pytest.approx([12.0, 12.0, 21.0, 21.0], abs=0.3)
    assert figures["width_ps"] == pytest.approx([512.0, 512.0, 354.3, 354.3], abs=0.5)
    assert figures["failures"] == [0]


def test_least_before_greatest(tmp_path):
    figures = run(tmp_path, slots(15e-12, slot1=7e-12, slot6=33e-12),
                  slots(15e-12, slot2=9e-12, slot5=28e-12))
    assert figures["overlap_ps"] == pytest.approx([7.0, 33.0, 9.0, 28.0], abs=0.3)
    assert figures["failures"] == [0]


def test_greatest_before_least(tmp_path):
    figures = run(tmp_path, slots(15e-12, slot1=33e-12, slot6=7e-12),
                  slots(15e-12, slot2=28e-12, slot5=9e-12))
    assert figures["overlap_ps"] == pytest.approx([7.0, 33.0, 9.0, 28.0], abs=0.3)
    assert figures["failures"] == [0]


def test_gap_is_negative(tmp_path):
    figures = run(tmp_path, slots(12e-12, slot3=-6e-12), constant(12e-12))
    assert figures["overlap_ps"][:2] == pytest.approx([-6.0, 12.0], abs=0.3)


@pytest.mark.parametrize("fault", [(2, 2, "never_rises"), (2, 1, "never_falls"),
                                   (3, 0, "never_rises"), (3, 3, "never_falls")],
                         ids=["no_rise_2g", "no_fall_2g", "no_rise_3g", "no_fall_3g"])
def test_broken_pulse_fails(tmp_path, fault):
    figures = run(tmp_path, constant(12e-12), constant(12e-12), faults=[fault])
    rate = fault[0]
    broken = figures["overlap_ps"][2 * (rate - 2):2 * (rate - 2) + 2]
    assert broken == [-1000.0, 1000.0]
    assert figures["failures"][0] > 0
