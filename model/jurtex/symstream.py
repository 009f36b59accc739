"""Symbol stream of the logic in Icarus"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from jurtex import ffe, spice

TESTBENCH = spice.ROOT / "tb" / "symstream_tb.sv"
RTL = spice.ROOT / "rtl"
MODE_REGISTER = {"off": 0, "3tap": 1, "8tap": 2}
PORT_BITS = 96

# sym[95:0] gives stream k's mux24to4 inputs d0 .. d23 on sym[24 k +: 24]
PORT_INPUTS = ffe.WORD_SYMBOLS_3G

WORD_LINE = re.compile(r"^symstream_tb: word (\d+) sym ([0-9a-fx]+)$", re.M | re.I)
SCHEDULE_LINE = re.compile(r"^symstream_tb: schedule words (\d+) pull_up_words (\d+) "
                           r"pull_down_words (\d+) decisions (\d+)$", re.M)
LOCK_LINE = re.compile(r"^symstream_tb: locked at pu_code (\d+) pd_code (\d+)$", re.M)
DONE_LINE = re.compile(r"^symstream_tb: done$", re.M)


class StreamError(Exception):
    pass


@dataclass
class Schedule:
    """The replica's enabled words and the decisions over whole background rounds"""

    words: int
    pull_up_words: int
    pull_down_words: int
    decisions: int

    @property
    def pull_up_duty(self):
        return self.pull_up_words / self.words

    @property
    def pull_down_duty(self):
        return self.pull_down_words / self.words


@dataclass
class Stream:
    mode: str
    words: list
    schedule: Schedule = None


def build(folder):
    """Compile the logic and its stream testbench with the Icarus on PATH"""
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise StreamError(f"no SystemVerilog sources in {RTL}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "symstream_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)]
                              + [str(source) for source in sources],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise StreamError(f"iverilog failed:\n{compiled.stderr}")
    return image


def run(image, mode, words, schedule=False, taps=None, rate3g=False):
    """sym of the first words after PRBS7 is selected, one ffe.sym_vector list a word

    A word is 64 bits at 2 Gb/s (16 inputs a stream) and 96 at 3 Gb/s (24 inputs a stream).
    taps, if given, are the eight tap steps c-1 .. c6 written over the reset values.
    """
    if mode not in MODE_REGISTER:
        raise StreamError(f"FFE mode {mode!r} is not one of {', '.join(MODE_REGISTER)}")
    image = Path(image).resolve()
    arguments = ["vvp", "-n", str(image), f"+mode={MODE_REGISTER[mode]}", f"+words={words}"]
    if taps is not None:
        if len(taps) != ffe.TAP_COUNT:
            raise StreamError(f"expected {ffe.TAP_COUNT} taps c-1 .. c6, got {len(taps)}")
        arguments += [f"+tap{index}={ffe.to_register(tap)}" for index, tap in enumerate(taps)]
    if schedule:
        arguments.append("+schedule")
    if rate3g:
        arguments.append("+rate3g")
    ran = subprocess.run(arguments, capture_output=True, text=True, cwd=image.parent)
    rate = "3g" if rate3g else "2g"
    (image.parent / f"symstream_{mode}_{rate}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise StreamError(f"vvp exited with {ran.returncode}:\n{ran.stderr}")
    return parse(ran.stdout, mode, words, schedule, rate3g)


def parse(log, mode, words, schedule=False, rate3g=False):
    """Read the word lines, and the schedule line when asked for, from the testbench's log"""
    if len(DONE_LINE.findall(log)) != 1:
        errors = [line for line in log.splitlines() if "error" in line]
        raise StreamError(f"the stream testbench did not finish: {' '.join(errors) or 'no done line'}")
    found = WORD_LINE.findall(log)
    if [int(index) for index, _ in found] != list(range(words)):
        raise StreamError(f"expected word lines 0 to {words - 1}, found {len(found)} lines")
    vectors = [to_vector(text, rate3g) for _, text in found]
    timing = None
    if schedule:
        counts = SCHEDULE_LINE.findall(log)
        if len(counts) != 1:
            raise StreamError(f"expected one schedule line, found {len(counts)}")
        timing = Schedule(*(int(value) for value in counts[0]))
        if timing.words < 1 or timing.decisions < 1:
            raise StreamError(f"the schedule counted {timing.decisions} decisions in {timing.words} words")
    return Stream(mode, vectors, timing)


def to_vector(text, rate3g=False):
    """ffe.sym_vector bits of a hexadecimal sym port word

    At 2 Gb/s stream k's inputs d16 .. d23 are idle and must be 0, and the vector holds d0 .. d15.
    """
    if len(text) != PORT_BITS // 4 or not re.fullmatch(r"[0-9a-fA-F]+", text):
        raise StreamError(f"sym word {text!r} is not {PORT_BITS // 4} hexadecimal digits")
    value = int(text, 16)
    width = ffe.symbols_per_word(rate3g)
    vector = []
    for stream in range(ffe.STREAMS):
        inputs = [(value >> (PORT_INPUTS * stream + index)) & 1 for index in range(PORT_INPUTS)]
        if any(inputs[width:]):
            raise StreamError(f"sym word {text} drives idle inputs of stream {stream}")
        vector += inputs[:width]
    return vector


def first_word(stream_off):
    """Index of PRBS7's first word in an FFE-off stream, the first word that is not all zeros"""
    if stream_off.mode != "off":
        raise StreamError(f"the first word is found in an FFE-off stream, not {stream_off.mode}")
    for index, vector in enumerate(stream_off.words):
        if any(vector):
            return index
    raise StreamError("the FFE-off stream never leaves zero")


def reference_words(bits, mode, count, taps=None, rate3g=False):
    """ffe.py's sym words -1 to count - 2 for the bits sent from word 0, zeros before them"""
    width = ffe.symbols_per_word(rate3g)
    padded = [0] * width + list(bits)
    codes = ffe.symbols(padded, ffe.quantise(ffe.TEST_TAPS) if taps is None else taps, mode)
    return [ffe.sym_vector(codes[n * width:(n + 1) * width]) for n in range(count)]


def codes_from_vector(vector):
    """The 16 or 24 symbol codes of one sym word, undoing ffe.sym_vector's order"""
    if len(vector) not in (ffe.STREAMS * ffe.WORD_SYMBOLS, ffe.STREAMS * ffe.WORD_SYMBOLS_3G) \
            or any(bit not in (0, 1) for bit in vector):
        raise StreamError(f"a sym word holds {ffe.STREAMS * ffe.WORD_SYMBOLS} or "
                          f"{ffe.STREAMS * ffe.WORD_SYMBOLS_3G} bits of 0 or 1")
    width = len(vector) // ffe.STREAMS
    codes = []
    for group in range(width // ffe.GROUP_SYMBOLS):
        for slot in range(ffe.GROUP_SYMBOLS):
            place = ffe.GROUP_SYMBOLS * group + (slot + 1) % ffe.GROUP_SYMBOLS
            codes.append(sum(vector[width * stream + place] << stream
                             for stream in range(ffe.STREAMS)))
    return codes
