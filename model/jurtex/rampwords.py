"""The logic's own symbols for the ramp, in Verilator"""

import hashlib
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from jurtex import ffe, prbs, ramp, spice, symcheck

ROOT = spice.ROOT
TESTBENCH = "tb/rampwords_tb.sv"
BINARY = ROOT / "build" / "rampwords" / "rampwords_tb"
STAMP_NAME = "sources.sha256"
OUTPUT_NAME = "rampwords.txt"
LOG_NAME = "rampwords.log"

WORD_CODES = ffe.WORD_SYMBOLS
PORT_INPUTS = ffe.WORD_SYMBOLS_3G
PORT_DIGITS = ffe.STREAMS * PORT_INPUTS // 4

# Registers that the testbench reads back after writing them: taps 0 to 7, mode 8, source 9, rate 12
MODE_8TAP = 2
SOURCE_PRBS31 = 2
RATE_ADDRESS = 12

# Search this far from PRBS31's seed for the first word, which the testbench prints 23 words after selecting it
SEARCH_BITS = 1 << 16

REGISTER_LINE = re.compile(r"rampwords_tb: register (\d+) reads (\d+)")
WORD_LINE = re.compile(r"rampwords_tb: word (\d+) sym ([0-9a-f]{%d})" % PORT_DIGITS)
DONE_LINE = re.compile(r"rampwords_tb: done (\d+) words")


class WordsError(Exception):
    pass


def report(line):
    print(line, flush=True)


def sources():
    """The testbench and the logic, as the Makefile names them to Verilator"""
    return [TESTBENCH] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))


def source_digests():
    return {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest() for name in sources()}


def check_build(binary=BINARY):
    """Fail unless make built the binary from the sources as they stand

    The Makefile writes each source's SHA-256 beside the binary, which a copy of the project keeps
    where file times would not.
    """
    binary = Path(binary)
    if not binary.is_file():
        raise WordsError(f"the symbol stream bench {binary} is not built; run make all")
    stamp = binary.parent / STAMP_NAME
    if not stamp.is_file():
        raise WordsError(f"{stamp} is missing, so the build of {binary} is unfinished; run make all")
    built = {}
    for line in stamp.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{64}", fields[0]):
            raise WordsError(f"{stamp} holds a line that is not a digest and a file: {line!r}")
        built[fields[1]] = fields[0]
    current = source_digests()
    changed = sorted(name for name in set(built) | set(current) if built.get(name) != current.get(name))
    if changed:
        raise WordsError(f"{binary} was built from other sources than these ({', '.join(changed)}); run make all")


def arguments(words, output, taps=None):
    """Plusargs of one run: the word count, the output file and the eight tap register values"""
    taps = ffe.quantise(ffe.TEST_TAPS) if taps is None else list(taps)
    if len(taps) != ffe.TAP_COUNT:
        raise WordsError(f"expected {ffe.TAP_COUNT} taps c-1 .. c6, got {len(taps)}")
    return ([f"+words={int(words)}", f"+output={output}"]
            + [f"+tap{index}={ffe.to_register(tap)}" for index, tap in enumerate(taps)])


def run(folder, words, binary=BINARY, taps=None):
    """Codes of the logic's first words of PRBS31 through the 8-tap FFE, one row of 16 a word"""
    check_build(binary)
    if words < 1:
        raise WordsError(f"asked for {words} words")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / OUTPUT_NAME
    output.unlink(missing_ok=True)
    started = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    report(f"ramp: running {Path(binary).name} in Verilator for {words} words")
    command = [str(Path(binary).resolve()), "+verilator+quiet", *arguments(words, output, taps)]
    ran = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / LOG_NAME).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise WordsError(f"{Path(binary).name} exited with {ran.returncode}: "
                         f"{(ran.stdout + ran.stderr).strip().splitlines()[-1:] or 'no output'}")
    if not output.is_file():
        raise WordsError(f"{Path(binary).name} wrote no {output}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = parse(output.read_text(), words, taps)
    simulated = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    report(f"ramp: {words} words from the logic, {simulated:.1f} CPU s in Verilator and "
           f"{time.process_time() - started:.1f} CPU s to read them")
    return codes


def parse(text, words, taps=None):
    """Codes of each word of the testbench's output, after its register read-back

    Every line must be a register, word or done line in order, with words 0 to words - 1.
    """
    taps = ffe.quantise(ffe.TEST_TAPS) if taps is None else list(taps)
    expected = [(index, tap & 0xFFFF) for index, tap in enumerate(taps)]
    expected += [(ffe.TAP_COUNT, MODE_8TAP), (ffe.TAP_COUNT + 1, SOURCE_PRBS31), (RATE_ADDRESS, 0)]
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != len(expected) + words + 1:
        raise WordsError(f"the stream holds {len(lines)} lines, not {len(expected)} register lines, {words} words "
                         "and a done line")

    # Check the registers read back
    for number, (line, (address, value)) in enumerate(zip(lines, expected), 1):
        found = REGISTER_LINE.fullmatch(line)
        if not found:
            raise WordsError(f"line {number} is not a register line: {line[:80]!r}")
        if (int(found.group(1)), int(found.group(2))) != (address, value):
            raise WordsError(f"line {number}: register {found.group(1)} reads {found.group(2)}, "
                             f"not register {address} reading {value}")

    # Check every word line and its index
    first = len(expected)
    digits = []
    for index, line in enumerate(lines[first:first + words]):
        found = WORD_LINE.fullmatch(line)
        if not found or int(found.group(1)) != index:
            raise WordsError(f"line {first + index + 1} is not the line of word {index}: {line[:80]!r}")
        digits.append(found.group(2))
    done = DONE_LINE.fullmatch(lines[-1])
    if not done or int(done.group(1)) != words:
        raise WordsError(f"the last line is not the done line of {words} words: {lines[-1][:80]!r}")
    return codes_of_words(digits)


def codes_of_words(digits):
    """Codes of 2 Gb/s sym port words given as hexadecimal, in symcheck.codes_of's order"""
    if not digits:
        raise WordsError("no sym words to decode")
    packed = np.frombuffer(bytes.fromhex("".join(digits)), dtype=np.uint8).reshape(len(digits), PORT_DIGITS // 2)
    bits = np.unpackbits(packed, axis=1)[:, ::-1]

    # Check stream k's idle inputs d16 .. d23, held low at 2 Gb/s
    idle = np.concatenate([np.arange(PORT_INPUTS * stream + WORD_CODES, PORT_INPUTS * (stream + 1))
                           for stream in range(ffe.STREAMS)])
    driven = np.flatnonzero(bits[:, idle].any(axis=1))
    if driven.size:
        raise WordsError(f"sym word {driven[0]} drives idle inputs d16 .. d23 at 2 Gb/s")

    # Gather code bit k of each symbol from stream k's input for it
    codes = np.zeros((len(digits), WORD_CODES), dtype=np.int64)
    for symbol in range(WORD_CODES):
        place = symcheck.port_input(symbol)
        for stream in range(ffe.STREAMS):
            codes[:, symbol] |= bits[:, PORT_INPUTS * stream + place].astype(np.int64) << stream
    return codes


def reference(bits, taps=None):
    """The Python FFE's codes for a run of PRBS31 bits"""
    return ramp.symbols(bits, ffe.quantise(ffe.TEST_TAPS) if taps is None else taps, "8tap")


def align(codes, search=SEARCH_BITS, taps=None):
    """Offset from PRBS31's seed of the first code, and PRBS31's bits from its seed to one past the last code

    The offset is the only one within search bits whose reference codes give the first words.
    """
    flat = np.asarray(codes, dtype=np.int64).ravel()
    if flat.size < WORD_CODES:
        raise WordsError(f"{flat.size} codes are fewer than a word, too few to align")
    stream = np.array(prbs.prbs31(search + flat.size + 1), dtype=np.int64)
    expected = reference(stream[:search + 4 * WORD_CODES + 1], taps)

    # Narrow the offsets on the first words' codes until one is left
    offsets = np.arange(search)
    for index in range(min(flat.size, 4 * WORD_CODES)):
        offsets = offsets[expected[offsets + index] == flat[index]]
        if offsets.size <= 1 and index >= WORD_CODES - 1:
            break
    if offsets.size != 1:
        raise WordsError(f"{offsets.size} offsets within {search} bits of PRBS31's seed give the first words' "
                         "codes, not one")
    offset = int(offsets[0])
    return offset, stream[:offset + flat.size + 1]


def check(codes, offset, stream, taps=None):
    """Compare every code with the Python FFE of PRBS31 from its seed; the count of words compared

    stream holds PRBS31's bits from its seed to one past the last code, which starts at offset.
    """
    codes = np.asarray(codes, dtype=np.int64)
    words = codes.shape[0]
    if len(stream) != offset + codes.size + 1:
        raise WordsError(f"{len(stream)} PRBS31 bits do not reach one past {codes.size} codes from bit {offset}")
    expected = reference(stream, taps)[offset:offset + codes.size].reshape(words, WORD_CODES)
    wrong = np.flatnonzero((expected != codes).any(axis=1))
    if wrong.size:
        first = int(wrong[0])
        raise WordsError(f"{wrong.size} of {words} words from the logic differ from the Python FFE of PRBS31 "
                         f"from bit {offset}; first word {first}: logic {codes[first].tolist()}, "
                         f"Python {expected[first].tolist()}")
    return words
