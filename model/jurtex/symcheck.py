"""Checks of the logic's sym stream against the reference"""

from jurtex import ffe, prbs

# sym[95:0] gives stream k's mux24to4 inputs d0 .. d23 on sym[24 k +: 24]
PORT_INPUTS = ffe.WORD_SYMBOLS_3G
SYM_BITS = ffe.STREAMS * PORT_INPUTS


def sym_word(codes):
    """sym as an integer for a word of 16 or 24 codes, bit i holding sym[i]

    A 16-symbol word leaves inputs d16 .. d23 of every stream at 0.
    """
    vector = ffe.sym_vector(codes)
    width = len(codes)
    return sum(bit << (PORT_INPUTS * (index // width) + index % width)
               for index, bit in enumerate(vector))


def port_input(symbol):
    """The mux24to4 input of its stream that carries symbol i of a word, as ffe.sym_vector places it"""
    group, slot = divmod(symbol, ffe.GROUP_SYMBOLS)
    return ffe.GROUP_SYMBOLS * group + (slot + 1) % ffe.GROUP_SYMBOLS


def codes_of(sym, rate3g=False):
    """The 16 or 24 codes of one sym word, undoing the stream order of ffe.sym_vector

    At 2 Gb/s the idle inputs d16 .. d23 must be 0.
    """
    if not isinstance(sym, int) or not 0 <= sym < 1 << SYM_BITS:
        raise ValueError(f"sym {sym!r} is not a {SYM_BITS}-bit word")
    width = ffe.symbols_per_word(rate3g)
    for stream in range(ffe.STREAMS):
        idle = (sym >> (PORT_INPUTS * stream + width)) & ((1 << (PORT_INPUTS - width)) - 1)
        if idle:
            raise ValueError(f"stream {stream} has idle inputs set: {idle:#x}")
    codes = []
    for symbol in range(width):
        index = port_input(symbol)
        codes.append(sum(((sym >> (PORT_INPUTS * stream + index)) & 1) << stream
                         for stream in range(ffe.STREAMS)))
    return codes


def ffe_off_bits(sym, rate3g=False):
    """One bit a symbol of an FFE-off word; a code other than 0 or 15 is an error"""
    bits = []
    for symbol, code in enumerate(codes_of(sym, rate3g)):
        if code not in (0, ffe.CODE_MAX):
            raise ValueError(f"symbol {symbol} has code {code}, not 0 or {ffe.CODE_MAX}")
        bits.append(int(code == ffe.CODE_MAX))
    return bits


def reference_words(words, taps, mode, rate3g=False):
    """Reference sym word for each data word, from the whole stream's bits"""
    width = ffe.symbols_per_word(rate3g)
    codes = ffe.symbols(prbs.from_words(words, prbs.bits_per_word(rate3g)), list(taps), mode)
    return [sym_word(codes[start:start + width]) for start in range(0, len(codes), width)]


def mismatches(samples, words, settings, latency, skip=(), rate3g=False):
    """Indices of samples that differ from the reference

    Sample i holds data word i - latency. settings[i] is the (taps, mode) pair in force for
    sample i, and samples listed in skip, or earlier than the latency, are not compared.
    """
    if not len(samples) == len(words) == len(settings):
        raise ValueError(f"{len(samples)} samples, {len(words)} words and {len(settings)} "
                         "settings do not line up")
    if latency < 0:
        raise ValueError(f"latency {latency} is negative")
    references = {}
    wrong = []
    skipped = set(skip)
    for index in range(latency, len(samples)):
        if index in skipped:
            continue
        key = (tuple(settings[index][0]), settings[index][1])
        if key not in references:
            references[key] = reference_words(words, *key, rate3g=rate3g)
        if samples[index] != references[key][index - latency]:
            wrong.append(index)
    return wrong


def prbs_errors(bits, polynomial, search_bits):
    """Position of received bits in a PRBS and the count of bits that differ from it

    The position is found from the first 2 L bits (L the register length), within the
    first search_bits of the sequence.
    """
    length = polynomial[0]
    if len(bits) < 2 * length:
        raise ValueError(f"{len(bits)} bits are too few to place in a PRBS of length {length}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("received bits must be 0 or 1")
    sequence = "".join(map(str, prbs.Prbs(polynomial).bits(search_bits + len(bits))))
    received = "".join(map(str, bits))
    position = sequence.find(received[:2 * length], 0, search_bits + 2 * length)
    if position < 0:
        raise ValueError(f"the first {2 * length} bits are not in the sequence")
    expected = sequence[position:position + len(received)]
    return position, sum(a != b for a, b in zip(received, expected))
