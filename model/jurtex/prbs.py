"""PRBS generators"""

WORD_BITS = 16
WORD_BITS_3G = 24

PRBS7 = (7, 6)
PRBS31 = (31, 28)


class Prbs:
    """Fibonacci LFSR for x^length + x^tap + 1, seeded with all ones

    Bits come out in the order sent, starting with the seed, so bit n of the
    stream is bit (n - length) XOR bit (n - tap).
    """

    def __init__(self, polynomial=PRBS7):
        length, tap = polynomial
        if not 0 < tap < length:
            raise ValueError(f"PRBS taps {polynomial} are not a length and a lower tap")
        self.length = length
        self.tap = tap
        self.mask = (1 << length) - 1
        self.state = self.mask

    def bit(self):
        # Hold the newest bit at position 0 and the oldest at position length - 1
        oldest = (self.state >> (self.length - 1)) & 1
        feedback = oldest ^ ((self.state >> (self.tap - 1)) & 1)
        self.state = ((self.state << 1) | feedback) & self.mask
        return oldest

    def bits(self, count):
        return [self.bit() for _ in range(count)]

    def word(self, word_bits=WORD_BITS):
        return to_words(self.bits(word_bits), word_bits)[0]


def prbs7(count):
    return Prbs(PRBS7).bits(count)


def prbs31(count):
    return Prbs(PRBS31).bits(count)


def bits_per_word(rate3g=False):
    """Bits in a word: 16 at 2 Gb/s, 24 at 3 Gb/s"""
    return WORD_BITS_3G if rate3g else WORD_BITS


def to_words(bits, word_bits=WORD_BITS):
    """Pack bits into words of word_bits, the first bit sent in bit 0"""
    if len(bits) % word_bits:
        raise ValueError(f"{len(bits)} bits do not fill whole {word_bits}-bit words")
    words = []
    for start in range(0, len(bits), word_bits):
        word = 0
        for i, bit in enumerate(bits[start:start + word_bits]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + i} is {bit!r}, not 0 or 1")
            word |= bit << i
        words.append(word)
    return words


def from_words(words, word_bits=WORD_BITS):
    bits = []
    for word in words:
        if not 0 <= word < 1 << word_bits:
            raise ValueError(f"word {word!r} does not fit {word_bits} bits")
        bits.extend((word >> i) & 1 for i in range(word_bits))
    return bits
