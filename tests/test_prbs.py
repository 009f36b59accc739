"""PRBS generator tests"""

import pytest

from jurtex import prbs


def runs(bits):
    """Run lengths as (bit, length), wrapping the end onto the start"""
    start = next(i for i in range(len(bits)) if bits[i] != bits[i - 1])
    rotated = bits[start:] + bits[:start]
    result = []
    for bit in rotated:
        if result and result[-1][0] == bit:
            result[-1][1] += 1
        else:
            result.append([bit, 1])
    return [tuple(run) for run in result]


def test_prbs7_starts_with_seed():
    assert prbs.prbs7(14) == [1] * 7 + [0] * 6 + [1]


def test_prbs7_follows_polynomial():
    bits = prbs.prbs7(400)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def test_prbs7_period_127():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert any(bits[:126]) and not all(bits[:126])


def test_prbs7_run_lengths():
    counted = {}
    for run in runs(prbs.prbs7(127)):
        counted[run] = counted.get(run, 0) + 1
    expected = {(1, 1): 16, (1, 2): 8, (1, 3): 4, (1, 4): 2, (1, 5): 1, (1, 7): 1,
                (0, 1): 16, (0, 2): 8, (0, 3): 4, (0, 4): 2, (0, 5): 1, (0, 6): 1}
    assert counted == expected


def test_prbs31_first_bits():
    # b[n] = b[n-31] ^ b[n-28] from 31 ones, worked by hand
    expected = [1] * 31 + [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6 + [0] * 22 + [1]
    assert prbs.prbs31(len(expected)) == expected


def test_prbs31_follows_polynomial():
    bits = prbs.prbs31(3000)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, len(bits)))


def test_words_first_bit_in_bit0():
    generator = prbs.Prbs(prbs.PRBS7)
    assert generator.word() == 0x207F
    assert generator.word() == prbs.to_words(prbs.prbs7(32)[16:])[0]


def test_words_round_trip():
    bits = prbs.prbs31(160)
    assert prbs.from_words(prbs.to_words(bits)) == bits
    bits = prbs.prbs31(240)
    assert prbs.from_words(prbs.to_words(bits, 24), 24) == bits


def test_24_bit_words_first_bit_in_bit0():
    # Seven ones, six zeros, then 1 0 0 0 0 0 1 1 0 0 0 from the recursion
    generator = prbs.Prbs(prbs.PRBS7)
    word = generator.word(24)
    assert word == 0x18207F
    assert prbs.to_words(prbs.prbs7(48), 24) == [word, prbs.Prbs(prbs.PRBS7).word(48) >> 24]
    assert prbs.bits_per_word() == 16 and prbs.bits_per_word(rate3g=True) == 24


def test_words_reject_bad_input():
    with pytest.raises(ValueError):
        prbs.to_words([1] * 15)
    with pytest.raises(ValueError):
        prbs.to_words([1] * 15 + [2])
    with pytest.raises(ValueError):
        prbs.from_words([0x10000])
    with pytest.raises(ValueError):
        prbs.from_words([0x1000000], 24)
    with pytest.raises(ValueError):
        prbs.to_words([1] * 16, 24)
    with pytest.raises(ValueError):
        prbs.Prbs((7, 7))
