"""Ramp model tests"""

import math
import random

import numpy as np
import pytest

from jurtex import blocks, farend, ffe, prbs, ramp, symstream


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


# The logic's sym words over the ramp


def port_word(codes):
    """sym port value of one 2 Gb/s word, stream k's input d_i on bit 24 k + i"""
    vector = ffe.sym_vector([int(code) for code in codes])
    return sum(vector[ffe.WORD_SYMBOLS * stream + index] << (ffe.WORD_SYMBOLS_3G * stream + index)
               for stream in range(ffe.STREAMS) for index in range(ffe.WORD_SYMBOLS))


def test_words_decode_as_the_stream_reference_does():
    generator = random.Random(11)
    rows = [[generator.randint(0, 15) for _ in range(16)] for _ in range(50)] + [[0] * 16, [15] * 16,
                                                                                 list(range(16))]
    words = [port_word(row) for row in rows]
    decoded = ramp.codes_of_words(words)
    for word, row, codes in zip(words, rows, decoded):
        assert codes.tolist() == row
        assert symstream.codes_from_vector(symstream.to_vector(f"{word:024x}")) == row
    report(f"{len(rows)} sym words decode to the codes that built them")
    with pytest.raises(ramp.RampError, match="idle inputs"):
        ramp.codes_of_words(words[:3] + [words[3] | 1 << (24 * 2 + 17)])


def prbs31_stream(offset, words):
    """Codes of words of the Python FFE over PRBS31 from bit offset, and those bits"""
    count = words * ramp.WORD_CODES
    bits = np.array(prbs.prbs31(offset + count + 1), dtype=np.int64)
    codes = ramp.symbols(bits, ffe.quantise(ffe.TEST_TAPS), "8tap")[offset:offset + count]
    return codes.reshape(words, ramp.WORD_CODES), bits[offset:offset + count]


@pytest.mark.parametrize("offset", [4003, 37, 0])
def test_alignment_finds_a_known_offset(offset):
    codes, bits = prbs31_stream(offset, 40)
    found, aligned = ramp.align(codes)
    report(f"words from bit {offset}: aligned at bit {found}")
    assert found == offset
    assert aligned.tolist() == bits.tolist()


@pytest.mark.parametrize("word", [0, 17, 39])
def test_a_corrupted_word_fails_the_alignment(word):
    codes, _ = prbs31_stream(4003, 40)
    codes[word, 5] = (codes[word, 5] + 1) % 16
    with pytest.raises(ramp.RampError) as failure:
        ramp.align(codes)
    report(f"word {word} corrupted: {failure.value}")
    assert str(failure.value).startswith(("1 of 40 recorded words", "0 offsets"))
    assert word == 0 or f"first word {word}:" in str(failure.value)


def test_alignment_fails_beyond_its_search():
    codes, _ = prbs31_stream(5000, 8)
    with pytest.raises(ramp.RampError, match="0 offsets within 4096 bits") as failure:
        ramp.align(codes, search=4096)
    report(f"words from bit 5000, search of 4096 bits: {failure.value}")


START_PS = 20_000_000


def recorded(path, offset, words):
    """A words file of the Python stream from bit offset, the word times from START_PS"""
    codes, bits = prbs31_stream(offset, words)
    times_ps = START_PS + ramp.WORD_PS * np.arange(words, dtype=np.int64)
    ramp.RampWords(codes.astype(np.uint8), times_ps).save(path)
    return codes, bits


def short_result(path, words, codes=None):
    start = START_PS * 1e-12
    stop = start + (words - ramp.EXTRA_WORDS) * ramp.WORD
    return ramp.LoopResult(3e-6, [7, 7], True, start, stop, codes or [[1e-6, 7, 7]], [], str(path))


@pytest.mark.parametrize("damage", ["missing", "garbled", "gap", "shape", "unnamed"])
def test_a_missing_or_damaged_words_file_fails(tmp_path, damage):
    path = tmp_path / "words.npz"
    if damage != "missing":
        recorded(path, 100, 8)
    stored = dict(np.load(path)) if path.exists() else {}
    if damage == "garbled":
        path.write_bytes(path.read_bytes()[:40])
    elif damage == "gap":
        stored["times_ps"][5:] += ramp.WORD_PS
        np.savez(path, **stored)
    elif damage == "shape":
        np.savez(path, codes=stored["codes"][:, :12], times_ps=stored["times_ps"])
    elif damage == "unnamed":
        np.savez(path, stored["codes"], stored["times_ps"])
    with pytest.raises(ramp.RampError) as failure:
        ramp.RampWords.load(path)
    report(f"{damage}: {failure.value}")
    with pytest.raises(ramp.RampError):
        ramp.RampWords.load("")


def test_a_short_words_file_fails(tmp_path):
    model = ideal_model()
    path = tmp_path / "words.npz"
    recorded(path, 100, 300)

    # A ramp longer than the words recorded
    long_ramp = short_result(path, 300)
    long_ramp.ramp_stop += (ramp.EXTRA_WORDS + 10) * ramp.WORD
    with pytest.raises(ramp.RampError, match="short of the ramp") as failure:
        ramp.ramp_bits(model, long_ramp, minimum=1000)
    report(f"ramp past the words: {failure.value}")

    # Words that leave fewer bits than the minimum
    with pytest.raises(ramp.RampError, match="fewer than 4800") as failure:
        ramp.ramp_bits(model, short_result(path, 300), minimum=4800)
    report(f"too few bits: {failure.value}")


def ideal_model():
    """A flat channel behind a 10 ohm series resistor, from the far end's own tests"""
    import test_farend

    return test_farend.ideal_model(series_ohm=10.0)


def test_recorded_words_give_the_errors_of_their_python_stream(tmp_path, monkeypatch):
    # Raise the noise until some bits fail, so that equal counts mean the same bits were judged
    monkeypatch.setattr(farend, "NOISE_VOLT_RMS", 0.12)
    model = ideal_model()
    path = tmp_path / "words.npz"
    words, offset = 400, 4003
    codes, bits = recorded(path, offset, words)
    result = short_result(path, words, [[1e-6, 7, 7], [START_PS * 1e-12 + 1e-6, 8, 6]])

    # The Python stream, each bit one UI after the last from the first word's time
    times = START_PS * 1e-12 + np.arange(bits.size) * ramp.UI
    python = ramp.send(model, result, bits, codes.ravel(), times, minimum=6000)
    logic = ramp.ramp_bits(model, result, minimum=6000)
    report(f"Python stream: {python.errors} errors in {python.bits} bits; recorded words: {logic.errors} errors "
           f"in {logic.bits} bits")
    assert python.errors > 20
    assert logic == python
    assert logic.bits >= bits.size - ramp.PRE_ROLL - 4
