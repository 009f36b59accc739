"""Ramp model tests"""

import math
import random

import numpy as np
import pytest

from jurtex import blocks, ffe, prbs, ramp


def report(text):
    print(text, flush=True)


def test_conditions_hold_then_ramp_then_hold():
    conditions = ramp.Conditions(27.0, 1.8, start=1e-6)
    temp, vdd = conditions.at(np.array([0.0, 1e-6, 1e-6 + 0.5e-3, 1e-6 + 1e-3, 5e-3]))
    report(f"temperatures {temp.tolist()}, supplies {vdd.tolist()}")
    assert temp.tolist() == pytest.approx([27.0, -20.0, 42.5, 105.0, 105.0])
    assert vdd.tolist() == pytest.approx([1.8, 1.71, 1.80, 1.89, 1.89])


@pytest.mark.parametrize("mode", ["off", "3tap", "8tap"])
def test_vectorised_symbols_equal_the_reference(mode):
    generator = random.Random(7)
    bits = prbs.prbs7(400)
    for _ in range(3):
        taps = [generator.randint(-300, 300) for _ in range(ffe.TAP_COUNT)]
        assert ramp.symbols(bits, taps, mode).tolist() == ffe.symbols(bits, taps, mode)
    taps = ffe.quantise(ffe.TEST_TAPS)
    assert ramp.symbols(bits, taps, mode).tolist() == ffe.symbols(bits, taps, mode)


def loop_result(codes, start=10e-6):
    return ramp.LoopResult(3e-6, [7, 7], True, start, start + ramp.RAMP_SECONDS, codes, [])


def test_code_at_follows_the_recorded_changes():
    result = loop_result([[1e-6, 7, 7], [300e-6, 8, 7], [300.5e-6, 8, 8]])
    pu, pd = result.code_at(np.array([1e-6, 299e-6, 300.2e-6, 900e-6]))
    assert pu.tolist() == [7, 7, 8, 8]
    assert pd.tolist() == [7, 7, 7, 8]
    with pytest.raises(ramp.RampError):
        result.code_at(0.5e-6)
    with pytest.raises(ramp.RampError):
        loop_result([]).code_at(1e-6)


def linear_legs(per_code=1.5, per_degree=0.02):
    """Sides of 60 ohm at code 0, falling per code and rising with temperature, supply ignored"""
    table = np.empty((2, 2, 16))
    for i, temp in enumerate(blocks.TEMPERATURES):
        table[i] = 60.0 - per_code * np.arange(16) + per_degree * (temp - 27.0)
    return blocks.LegTable(table, table + 1.0)


def test_ramp_resistance_finds_both_ends():
    legs = linear_legs()
    result = loop_result([[1e-6, 7, 7]])
    found = ramp.ramp_resistance(result, legs, samples=1001)
    low = 1.0 / (1.0 / (60 - 10.5 + 0.02 * (-47)))
    high = 60 - 10.5 + 0.02 * 78 + 1.0
    report(f"held codes: lowest {found.low:.3f} ohm ({found.where_low}), highest {found.high:.3f} ohm")
    assert found.low == pytest.approx(low, rel=1e-3)
    assert found.high == pytest.approx(high, rel=1e-3)
    assert found.where_low.startswith("pu") and found.where_high.startswith("pd")


def test_ramp_resistance_picks_the_worst_in_either_order():
    legs = linear_legs()
    start = 10e-6
    for codes in ([[1e-6, 7, 7], [start + 500e-6, 9, 7]], [[1e-6, 9, 7], [start + 500e-6, 7, 7]]):
        found = ramp.ramp_resistance(loop_result(codes, start), legs, samples=1001)
        report(f"codes {codes}: {found.low:.3f} to {found.high:.3f} ohm")
        assert found.high == pytest.approx(60 - 10.5 + 0.02 * 78 + 1.0, rel=1e-3)
        expected_low = min(60 - 1.5 * codes[0][1] + 0.02 * -47, 60 - 1.5 * codes[1][1] + 0.02 * (42.5 - 27))
        assert found.low == pytest.approx(expected_low, rel=2e-3)


def test_ber_estimate_of_known_margins():
    sigma = np.full(4, 1e-3)
    assert ramp.ber_estimate(np.full(4, 0.0), sigma) == pytest.approx(0.5)
    one_sigma = 0.5 * math.erfc(1 / math.sqrt(2))
    assert ramp.ber_estimate(np.array([1e-3, 1.0, 1.0, 1.0]), sigma) == pytest.approx(one_sigma / 4)
    assert ramp.ber_estimate(np.array([1.0, 1.0, 1.0, 1e-3]), sigma) == pytest.approx(one_sigma / 4)
    assert ramp.ber_estimate(np.full(4, -1.0), sigma) == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["nan", "zero_sigma", "empty", "shape"])
def test_ber_estimate_fails_on_garbled_input(damage):
    margin, sigma = np.ones(4), np.ones(4)
    if damage == "nan":
        margin[1] = np.nan
    elif damage == "zero_sigma":
        sigma[2] = 0.0
    elif damage == "empty":
        margin, sigma = np.array([]), np.array([])
    else:
        sigma = np.ones(3)
    with pytest.raises(ramp.RampError):
        ramp.ber_estimate(margin, sigma)


def test_replica_takes_leg_b_from_its_own_table():
    from jurtex import zq

    table = zq.LegTable.nominal()
    same = [table.ohms(code) for code in range(16)]
    weak = [1.2 * ohm for ohm in same]
    for leg_b, direction in ((same, 0), (weak, -1)):
        replica = ramp.Replica(leg_b=lambda when, leg_b=leg_b: leg_b, pull_up=table, pull_down=table)
        sense = replica.sense(7, 7, 0, 1)
        report(f"leg B {leg_b[7]:.2f} ohm against leg C {table.ohms(7):.2f} ohm: midpoint {sense:.4f} V")
        assert np.sign(round(sense - 0.9, 6)) == direction
    zq_sense = zq.Replica(pull_up=table, pull_down=table).sense(7, 7, 1, 0)
    assert ramp.Replica(leg_b=lambda when: weak, pull_up=table, pull_down=table).sense(7, 7, 1, 0) == zq_sense


# Bits over the ramp


def ideal_model():
    """A flat channel behind a 10 ohm series resistor, from the far end's own tests"""
    import test_farend

    return test_farend.ideal_model(series_ohm=10.0)


def python_stream(count, offset=368):
    """The Python FFE's codes over PRBS31 from bit offset, and those bits"""
    bits = np.array(prbs.prbs31(offset + count + 1), dtype=np.int64)
    codes = ramp.symbols(bits, ffe.quantise(ffe.TEST_TAPS), "8tap")[offset:offset + count]
    return codes, bits[offset:offset + count]


@pytest.mark.parametrize("lead", [-1, 0, 1])
def test_ramp_bits_find_symbols_a_bit_early_or_late(lead):
    model = ideal_model()
    delay = int(round(model.network_delay() / ramp.UI))
    count = 6000
    codes, bits = python_stream(count + 2)

    # Send the symbol of bit i + 1 at i, against the bits moved by lead
    sent = codes[1:count + 1]
    judged_bits = bits[1 + lead:count + 1 + lead]
    outcome = ramp.ramp_bits(model, loop_result([[1e-6, 7, 7]]), sent, judged_bits, minimum=5000)
    report(f"symbols {lead:+d} UI against their bits: {outcome.errors} errors in {outcome.bits} bits, "
           f"eye {outcome.height * 1e3:.1f} mV")
    assert outcome.errors == 0
    assert outcome.bits == count - ramp.PRE_ROLL - max(delay + lead, 0)
    assert outcome.height > 0.1


def test_ramp_bits_fail_on_too_few_or_unmatched_symbols():
    model = ideal_model()
    result = loop_result([[1e-6, 7, 7]])
    words = ramp.words_needed(model, judged=4000)
    delay = int(round(model.network_delay() / ramp.UI))
    report(f"{words} words leave 4000 bits behind a {delay} UI delay")
    assert words == -(-(4000 + ramp.PRE_ROLL + delay + 2) // 16)
    codes, bits = python_stream(words * 16)
    assert ramp.ramp_bits(model, result, codes, bits, minimum=4000).bits >= 4000
    with pytest.raises(ramp.RampError, match="fewer than 4000") as failure:
        ramp.ramp_bits(model, result, codes[:-16], bits[:-16], minimum=4000)
    report(f"one word short: {failure.value}")
    with pytest.raises(ramp.RampError, match="do not match"):
        ramp.ramp_bits(model, result, codes, bits[:-1], minimum=4000)
    with pytest.raises(ramp.RampError, match="no ramp"):
        ramp.ramp_bits(model, ramp.LoopResult(3e-6, [7, 7], False, math.nan, math.nan), codes, bits)
