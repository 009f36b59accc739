"""FFE reference arithmetic"""

import math

TAP_BITS = 10
FRACTION_BITS = 9
TAP_MIN = -(1 << (TAP_BITS - 1))
TAP_MAX = (1 << (TAP_BITS - 1)) - 1
Y_LIMIT = 511
CODE_MAX = 15
PRECURSORS = 1
TAP_COUNT = 8
WORD_SYMBOLS = 16
WORD_SYMBOLS_3G = 24
GROUP_SYMBOLS = 4
STREAMS = 4

# c-1, c0, c1 .. c6
TEST_TAPS = (-0.1797, 0.6096, -0.1909, 0.0031, -0.0093, -0.0032, -0.0034, -0.0009)

# Taps used by each mode, as cursor offsets k of c_k
MODE_CURSORS = {
    "off": (),
    "3tap": (-1, 0, 1),
    "8tap": (-1, 0, 1, 2, 3, 4, 5, 6),
}


def quantise(values):
    """Round tap values to the nearest step of 1/512, half steps upward"""
    taps = []
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"tap value {value!r} is not a number")
        tap = math.floor(value * (1 << FRACTION_BITS) + 0.5)
        if not TAP_MIN <= tap <= TAP_MAX:
            raise ValueError(f"tap value {value} is outside -1 to {TAP_MAX}/512")
        taps.append(tap)
    return taps


def to_register(tap):
    _check_tap(tap)
    return tap & ((1 << TAP_BITS) - 1)


def from_register(value):
    if not 0 <= value < 1 << TAP_BITS:
        raise ValueError(f"register value {value!r} does not fit {TAP_BITS} bits")
    return value - (1 << TAP_BITS) if value >> (TAP_BITS - 1) else value


def offset(taps, mode):
    """C, the sum of the taps that the mode uses"""
    _check_taps(taps)
    return sum(taps[k + PRECURSORS] for k in _cursors(mode))


def tap_sum(bits, n, taps, mode):
    """S for symbol n; bits outside the list count as 0"""
    total = 0
    for k in _cursors(mode):
        index = n - k
        if 0 <= index < len(bits) and bits[index]:
            total += taps[k + PRECURSORS]
    return total


def saturated_sum(bits, n, taps, mode):
    """y = 2 S - C for symbol n, saturated to +-511"""
    _check_taps(taps)
    y = 2 * tap_sum(bits, n, taps, mode) - offset(taps, mode)
    return max(-Y_LIMIT, min(Y_LIMIT, y))


def to_code(y):
    """Saturate y and round it to a 4-bit DAC code"""
    y = max(-Y_LIMIT, min(Y_LIMIT, y))
    code = ((y + 512) * CODE_MAX + 512) // 1024
    return max(0, min(CODE_MAX, code))


def symbols(bits, taps, mode):
    """One DAC code per bit

    Symbols near either end see 0 for the bits beyond the list, so the caller
    pads with six bits before and one after.
    """
    _cursors(mode)
    for i, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {i} is {bit!r}, not 0 or 1")

    # Send FFE-off as full swing
    if mode == "off":
        return [CODE_MAX if bit else 0 for bit in bits]

    return [to_code(saturated_sum(bits, n, taps, mode)) for n in range(len(bits))]


def symbols_per_word(rate3g=False):
    """Symbols in a word: 16 at 2 Gb/s, 24 at 3 Gb/s"""
    return WORD_SYMBOLS_3G if rate3g else WORD_SYMBOLS


def sym_vector(codes):
    """The sym bits of one word of 16 or 24 codes, element W k + i on stream k's input d_i

    W is the word's symbol count, so a 16-symbol word gives 64 elements and a 24-symbol word 96.
    """
    width = len(codes)
    if width not in (WORD_SYMBOLS, WORD_SYMBOLS_3G):
        raise ValueError(f"a word holds {WORD_SYMBOLS} or {WORD_SYMBOLS_3G} symbols, not {width}")
    for i, code in enumerate(codes):
        if not (isinstance(code, int) and 0 <= code <= CODE_MAX):
            raise ValueError(f"symbol {i} is {code!r}, not a code 0 to {CODE_MAX}")

    # Rotate each group by one input to absorb the serialiser's order
    sym = [0] * (STREAMS * width)
    for k in range(STREAMS):
        for g in range(width // GROUP_SYMBOLS):
            for j in range(GROUP_SYMBOLS):
                i = GROUP_SYMBOLS * g + (j + 1) % GROUP_SYMBOLS
                sym[width * k + i] = (codes[GROUP_SYMBOLS * g + j] >> k) & 1
    return sym


def dac_level(code):
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code!r} is outside 0 to {CODE_MAX}")
    return (2 * code - CODE_MAX) / CODE_MAX


def _cursors(mode):
    if mode not in MODE_CURSORS:
        raise ValueError(f"FFE mode {mode!r} is not one of {', '.join(MODE_CURSORS)}")
    return MODE_CURSORS[mode]


def _check_tap(tap):
    if not isinstance(tap, int) or isinstance(tap, bool):
        raise ValueError(f"tap {tap!r} is not an integer, quantise it first")
    if not TAP_MIN <= tap <= TAP_MAX:
        raise ValueError(f"tap {tap} does not fit {TAP_BITS} bits")


def _check_taps(taps):
    if len(taps) != TAP_COUNT:
        raise ValueError(f"expected {TAP_COUNT} taps c-1 .. c6, got {len(taps)}")
    for tap in taps:
        _check_tap(tap)
