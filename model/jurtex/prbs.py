"""PRBS generators"""

WORD_BITS = 16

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

    def word(self):
        return to_words(self.bits(WORD_BITS))[0]


def prbs7(count):
    return Prbs(PRBS7).bits(count)


def prbs31(count):
    return Prbs(PRBS31).bits(count)


def to_words(bits):
    """Pack bits into 16-bit words, the first bit sent in bit 0"""
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits do not fill whole {WORD_BITS}-bit words")
    words = []
    for start in range(0, len(bits), WORD_BITS):
        word = 0
        for i, bit in enumerate(bits[start:start + WORD_BITS]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + i} is {bit!r}, not 0 or 1")
            word |= bit << i
        words.append(word)
    return words


def from_words(words):
    bits = []
    for word in words:
        if not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"word {word!r} does not fit {WORD_BITS} bits")
        bits.extend((word >> i) & 1 for i in range(WORD_BITS))
    return bits
