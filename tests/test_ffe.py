"""FFE reference tests"""

import pytest

from jurtex import ffe

TAPS = [-92, 312, -98, 2, -5, -2, -2, 0]


def window(previous, current, following, older=(0, 0, 0, 0, 0)):
    """Bits with symbol n = 6 seeing d[n+1], d[n], d[n-1] and five older bits"""
    return list(older) + [previous, current, following]


def test_main_cursor_quantises_to_312():
    assert ffe.quantise([0.6096]) == [312]
    assert ffe.to_register(312) == 0b0100111000
    assert ffe.from_register(0b1001110000) < 0


def test_test_taps_quantise():
    assert ffe.quantise(ffe.TEST_TAPS) == TAPS


def test_quantise_rounds_half_up_and_checks_range():
    assert ffe.quantise([0.5 / 512, -0.5 / 512, 1.49 / 512, -1.51 / 512]) == [1, 0, 1, -2]
    assert ffe.quantise([-1.0, 511 / 512]) == [-512, 511]
    with pytest.raises(ValueError):
        ffe.quantise([1.0])
    with pytest.raises(ValueError):
        ffe.quantise([-1.002])
    with pytest.raises(ValueError):
        ffe.quantise([float("nan")])


def test_register_round_trip():
    for tap in (-512, -98, -1, 0, 1, 312, 511):
        assert ffe.from_register(ffe.to_register(tap)) == tap
    with pytest.raises(ValueError):
        ffe.to_register(512)


def test_mode_sums():
    assert ffe.offset(TAPS, "8tap") == 115
    assert ffe.offset(TAPS, "3tap") == 122
    assert ffe.offset(TAPS, "off") == 0
    with pytest.raises(ValueError):
        ffe.offset(TAPS, "5tap")


def test_saturation_at_both_ends():
    # Raw sums reach +513 and -513 with these taps
    highest = [0, 0, 0, 0, 1, 0, 1, 0]
    lowest = [0, 1, 1, 1, 0, 1, 0, 1]
    assert 2 * ffe.tap_sum(highest, 6, TAPS, "8tap") - 115 == 513
    assert 2 * ffe.tap_sum(lowest, 6, TAPS, "8tap") - 115 == -513
    assert ffe.saturated_sum(highest, 6, TAPS, "8tap") == 511
    assert ffe.saturated_sum(lowest, 6, TAPS, "8tap") == -511
    assert ffe.symbols(highest, TAPS, "8tap")[6] == 15
    assert ffe.symbols(lowest, TAPS, "8tap")[6] == 0
    assert ffe.to_code(5000) == 15
    assert ffe.to_code(-5000) == 0


def test_rounding_boundaries():
    assert ffe.to_code(-1) == 7
    assert ffe.to_code(0) == 8
    assert ffe.to_code(-478) == 0
    assert ffe.to_code(-477) == 1
    assert ffe.to_code(477) == 14
    assert ffe.to_code(478) == 15

    # Reach y = -1 and y = +1 through the taps
    taps = [1, 2, 0, 0, 0, 0, 0, 0]
    assert ffe.symbols(window(0, 0, 1), taps, "3tap")[6] == 7
    assert ffe.symbols(window(0, 1, 0), taps, "3tap")[6] == 8


def test_8tap_symbols_worked_by_hand():
    assert ffe.symbols([1] * 10, TAPS, "8tap")[7] == 9
    assert ffe.symbols([0] * 10, TAPS, "8tap")[7] == 6
    isolated = [0] * 7 + [1] + [0] * 3
    codes = ffe.symbols(isolated, TAPS, "8tap")
    assert codes[6:10] == [3, 15, 3, 6]


def test_3tap_ignores_later_taps():
    # Load c2..c6 heavily and set their bits, so a wrong offset or sum moves every code
    taps = [-92, 312, -98, 40, 40, 40, 40, 40]
    expected = {(0, 1, 0): 15, (1, 1, 1): 9, (0, 0, 0): 6, (1, 0, 1): 0,
                (1, 1, 0): 12, (0, 1, 1): 12, (1, 0, 0): 3, (0, 0, 1): 3}
    for (previous, current, following), code in expected.items():
        bits = window(previous, current, following, older=(1, 1, 1, 1, 1))
        assert ffe.symbols(bits, taps, "3tap")[6] == code, (previous, current, following)
    assert ffe.offset(taps, "3tap") == 122


def test_edges_see_zero_beyond_the_bits():
    # Symbol 0 sees only c-1 and c0, so y = 2 * 220 - 115
    assert ffe.symbols([1] * 8, TAPS, "8tap")[0] == 12
    assert len(ffe.symbols([1, 0] * 20, TAPS, "8tap")) == 40


def test_off_mode_full_swing():
    assert ffe.symbols([1, 0, 0, 1, 1], None, "off") == [15, 0, 0, 15, 15]
    assert ffe.symbols([1, 0, 0, 1, 1], TAPS, "off") == [15, 0, 0, 15, 15]


def test_symbols_reject_bad_input():
    with pytest.raises(ValueError):
        ffe.symbols([1, 2, 0], TAPS, "8tap")
    with pytest.raises(ValueError):
        ffe.symbols([1, 0, 0], TAPS[:7], "8tap")
    with pytest.raises(ValueError):
        ffe.symbols([1, 0, 0], [0.5] * 8, "8tap")
    with pytest.raises(ValueError):
        ffe.symbols([1, 0, 0], TAPS, "8-tap")


def test_sym_vector_mapping():
    # Symbol 5 = 15 lands on d6 of every stream, symbol 3 = 1 on stream 0's d0
    codes = [0] * 16
    codes[5] = 15
    codes[3] = 1
    codes[12] = 8
    sym = ffe.sym_vector(codes)
    assert len(sym) == 64
    assert [i for i, bit in enumerate(sym) if bit] == [0, 6, 22, 38, 54, 61]


def test_sym_vector_counting_word():
    sym = ffe.sym_vector(list(range(16)))
    assert sym[0:4] == [1, 0, 1, 0]
    assert sym[48:52] == [0, 0, 0, 0]
    assert sym[56:60] == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        ffe.sym_vector(list(range(15)))
    with pytest.raises(ValueError):
        ffe.sym_vector(list(range(16)) + [0] * 4)
    with pytest.raises(ValueError):
        ffe.sym_vector([16] + [0] * 15)


def test_sym_vector_24_symbols():
    # Symbol 21 = 15 is group 5's slot 1 on input d22 of every stream, symbol 16 = 2 on stream 1's d17
    codes = [0] * 24
    codes[21] = 15
    codes[16] = 2
    sym = ffe.sym_vector(codes)
    assert len(sym) == 96
    assert [i for i, bit in enumerate(sym) if bit] == [22, 24 + 17, 24 + 22, 48 + 22, 72 + 22]


def test_sym_vector_keeps_the_16_symbol_layout():
    # The first 16 symbols of a 24-symbol word land on the same inputs as a 16-symbol word
    codes = [(7 * i + 3) % 16 for i in range(24)]
    narrow = ffe.sym_vector(codes[:16])
    wide = ffe.sym_vector(codes)
    for stream in range(4):
        assert wide[24 * stream:24 * stream + 16] == narrow[16 * stream:16 * stream + 16]


def test_symbols_per_word():
    assert ffe.symbols_per_word() == 16
    assert ffe.symbols_per_word(rate3g=True) == 24


def test_dac_level():
    assert ffe.dac_level(0) == -1.0
    assert ffe.dac_level(15) == 1.0
    assert ffe.dac_level(8) == pytest.approx(1 / 15)
    assert ffe.dac_level(7) == pytest.approx(-1 / 15)
    with pytest.raises(ValueError):
        ffe.dac_level(16)
