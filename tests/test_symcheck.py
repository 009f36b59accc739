"""sym stream check tests"""

import random

import pytest

from jurtex import ffe, prbs, symcheck

TAPS = ffe.quantise(ffe.TEST_TAPS)


def stream(count=24, latency=3, seed=2, rate3g=False):
    generator = random.Random(seed)
    words = [generator.getrandbits(prbs.bits_per_word(rate3g)) for _ in range(count)]
    references = symcheck.reference_words(words, TAPS, "8tap", rate3g)
    samples = [0] * latency + references[:count - latency]
    return words, samples, [(TAPS, "8tap")] * count


def test_sym_word_round_trip():
    codes = [(3 * i + 1) % 16 for i in range(16)]
    assert symcheck.codes_of(symcheck.sym_word(codes)) == codes
    assert symcheck.sym_word([15] * 16) == sum(0xFFFF << (24 * stream) for stream in range(4))
    assert symcheck.sym_word([1] + [0] * 15) == 1 << 1
    assert symcheck.sym_word([8] + [0] * 15) == 1 << (24 * 3 + 1)


def test_sym_word_round_trip_at_3g():
    codes = [(5 * i + 2) % 16 for i in range(24)]
    assert symcheck.codes_of(symcheck.sym_word(codes), rate3g=True) == codes
    assert symcheck.sym_word([15] * 24) == (1 << 96) - 1

    # Symbol 23 is group 5's last, on input d20 of each stream
    assert symcheck.sym_word([0] * 23 + [2]) == 1 << (24 + 20)


def test_idle_inputs_must_be_clear_at_2g():
    sym = symcheck.sym_word([7] * 16) | 1 << (24 * 2 + 17)
    with pytest.raises(ValueError):
        symcheck.codes_of(sym)
    assert len(symcheck.codes_of(sym, rate3g=True)) == 24


def test_ffe_off_bits_known_answer():
    bits = [1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0]
    assert symcheck.ffe_off_bits(symcheck.sym_word([15 * bit for bit in bits])) == bits
    bits = bits + [0, 1, 1, 0, 0, 0, 1, 1]
    assert symcheck.ffe_off_bits(symcheck.sym_word([15 * bit for bit in bits]), rate3g=True) == bits


def test_ffe_off_bits_rejects_a_mid_code():
    with pytest.raises(ValueError):
        symcheck.ffe_off_bits(symcheck.sym_word([15] * 15 + [7]))
    with pytest.raises(ValueError):
        symcheck.ffe_off_bits(symcheck.sym_word([15] * 23 + [7]), rate3g=True)
    with pytest.raises(ValueError):
        symcheck.ffe_off_bits(1 << 96)


def test_matching_stream_at_its_latency():
    words, samples, settings = stream()
    assert symcheck.mismatches(samples, words, settings, 3) == []
    assert symcheck.mismatches(samples, words, settings, 2)
    assert symcheck.mismatches(samples, words, settings, 4)


def test_matching_stream_at_3g():
    words, samples, settings = stream(rate3g=True)
    assert symcheck.mismatches(samples, words, settings, 3, rate3g=True) == []
    with pytest.raises(ValueError):
        symcheck.mismatches(samples, words, settings, 3)
    samples[7] ^= 1 << 95
    assert symcheck.mismatches(samples, words, settings, 3, rate3g=True) == [7]


def test_reference_at_3g_is_the_same_bit_stream():
    # The same bits in 16- and 24-bit words give the same symbols
    bits = prbs.prbs31(48 * 4)
    narrow = symcheck.reference_words(prbs.to_words(bits, 16), TAPS, "8tap")
    wide = symcheck.reference_words(prbs.to_words(bits, 24), TAPS, "8tap", rate3g=True)
    narrow_codes = [code for word in narrow for code in symcheck.codes_of(word)]
    wide_codes = [code for word in wide for code in symcheck.codes_of(word, rate3g=True)]
    assert narrow_codes == wide_codes


def test_one_flipped_bit_is_found():
    words, samples, settings = stream()
    samples[10] ^= 1 << 37
    assert symcheck.mismatches(samples, words, settings, 3) == [10]
    assert symcheck.mismatches(samples, words, settings, 3, skip=[10]) == []


def test_wrong_mode_is_found():
    words, samples, settings = stream()
    settings[12:] = [(TAPS, "off")] * (len(settings) - 12)
    assert symcheck.mismatches(samples, words, settings, 3)


def test_garbled_stream_fails():
    words, samples, settings = stream()
    with pytest.raises(ValueError):
        symcheck.mismatches(samples[:-1], words, settings, 3)
    with pytest.raises(ValueError):
        symcheck.mismatches(samples, words, settings, -1)


def test_prbs_position_and_errors():
    bits = prbs.prbs7(300)[40:240]
    assert symcheck.prbs_errors(bits, prbs.PRBS7, 127) == (40, 0)
    bits[50] ^= 1
    bits[120] ^= 1
    assert symcheck.prbs_errors(bits, prbs.PRBS7, 127) == (40, 2)
    long_bits = prbs.prbs31(3000)[2500:]
    assert symcheck.prbs_errors(long_bits, prbs.PRBS31, 2600) == (2500, 0)


def test_prbs_of_the_wrong_polynomial_fails():
    with pytest.raises(ValueError):
        symcheck.prbs_errors(prbs.prbs7(200), prbs.PRBS31, 5000)
    with pytest.raises(ValueError):
        symcheck.prbs_errors([1, 0] * 5, prbs.PRBS7, 127)
    with pytest.raises(ValueError):
        symcheck.prbs_errors([2] * 40, prbs.PRBS7, 127)
