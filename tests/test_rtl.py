"""RTL unit tests in Icarus against the Python reference"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from jurtex import ffe, prbs, symcheck

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
MODES = {"off": 0, "3tap": 1, "8tap": 2}
SOURCES = {"tx_data": 0, "prbs7": 1, "prbs31": 2}

RATES = {"2g": False, "3g": True}

# Samples from a word on the FFE's data input to its codes in ffe_tb
FFE_LATENCY = 6

# Lines from a tx_data word in sym_tb to its whole sym word, seven rising edges after tx_data
# is taken
SYM_LATENCY = 8

# Edges after rst_n rises before the register port takes writes
RESET_EDGES = 3
FLUSH_WORDS = 8


def simulate(tmp_path, name, sources, plusargs):
    """Compile one testbench with Icarus and run it; the tools must be there"""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                               str(ROOT / "tb" / f"{name}.sv")] + sources,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True,
                         cwd=tmp_path)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout.upper(), ran.stdout + ran.stderr


def expected_codes(words, taps, mode, rate3g=False):
    """Reference codes word by word, with zeros before the first word"""
    width = ffe.symbols_per_word(rate3g)
    symbols = ffe.symbols(prbs.from_words(words, prbs.bits_per_word(rate3g)), taps, mode)
    return [symbols[width * n:width * (n + 1)] for n in range(len(words))]


def run_ffe(tmp_path, cases):
    """Codes of the words used at each case's rate; at 2 Gb/s sums 16 to 23 must hold still"""
    stimulus = tmp_path / "ffe_stimulus.txt"
    result = tmp_path / "ffe_result.txt"
    lines = [f"{len(cases)} {FLUSH_WORDS}"]
    for rate3g, mode, taps, words in cases:
        lines.append(f"{int(rate3g)} {MODES[mode]} {len(words)} " + " ".join(str(tap) for tap in taps))
        lines += [f"{word:06x}" for word in words]
    stimulus.write_text("\n".join(lines) + "\n")
    simulate(tmp_path, "ffe_tb", [str(ROOT / "rtl" / "jurtex_ffe.sv")],
             [f"+stimulus={stimulus}", f"+result={result}"])

    outputs = [[] for _ in cases]
    for line in result.read_text().split("\n")[:-1]:
        number, value = line.split()
        value = int(value, 16)
        outputs[int(number)].append([(value >> (4 * symbol)) & 15 for symbol in range(24)])
    used = []
    for (rate3g, _, _, words), got in zip(cases, outputs):
        assert len(got) == len(words) + FLUSH_WORDS, "ffe_tb wrote too few samples"
        width = ffe.symbols_per_word(rate3g)
        if not rate3g:
            assert len({tuple(codes[width:]) for codes in got[FFE_LATENCY:]}) == 1, \
                "idle sums moved at 2 Gb/s"
        used.append([codes[:width] for codes in got])
    return used


@pytest.mark.parametrize("rate", RATES)
def test_ffe_matches_reference_in_every_mode(tmp_path, rate):
    rate3g = RATES[rate]
    generator = random.Random(11)
    test_taps = ffe.quantise(ffe.TEST_TAPS)
    large_taps = [-300, 511, -512, 200, -150, 100, -90, 60]
    cases = []
    for mode in MODES:
        for taps in [test_taps, large_taps] + [[generator.randint(-512, 511) for _ in range(8)]
                                               for _ in range(3)]:
            # Drive all 24 bits at both rates, so that 2 Gb/s must ignore the top eight
            words = [generator.getrandbits(24) for _ in range(24)]
            cases.append((rate3g, mode, taps, words))

    print(f"rtl: {len(cases)} FFE cases of 24 words at {rate} in Icarus")
    outputs = run_ffe(tmp_path, cases)

    seen = set()
    mask = (1 << prbs.bits_per_word(rate3g)) - 1
    for (_, mode, taps, words), got in zip(cases, outputs):
        padded = [word & mask for word in words] + [0] * FLUSH_WORDS
        expected = expected_codes(padded, taps, mode, rate3g)
        for word in range(len(padded) - FFE_LATENCY):
            assert got[word + FFE_LATENCY] == expected[word], \
                f"{mode} taps {taps}: word {word}"
            seen.update(got[word + FFE_LATENCY])
    assert {0, 15} <= seen and len(seen) >= 14, f"codes seen {sorted(seen)}"


@pytest.mark.parametrize("rate", RATES)
def test_ffe_3tap_ignores_c2_to_c6(tmp_path, rate):
    # Same c-1 .. c1 with and without the post-cursors beyond c1
    rate3g = RATES[rate]
    words = [0x5A0F35, 0x3CA5C3, 0x871234, 0x00FFFF, 0xFF0000, 0x018001]
    words = [word & ((1 << prbs.bits_per_word(rate3g)) - 1) for word in words]
    outer = [-92, 312, -98, 200, -150, 100, -90, 60]
    bare = outer[:3] + [0] * 5
    with_outer, without = run_ffe(tmp_path, [(rate3g, "3tap", outer, words),
                                             (rate3g, "3tap", bare, words)])
    assert with_outer == without
    assert with_outer[FFE_LATENCY:FFE_LATENCY + len(words)] == \
        expected_codes(words, bare, "3tap", rate3g)


@pytest.mark.parametrize("rate", RATES)
def test_prbs_words_match_reference(tmp_path, rate):
    rate3g = RATES[rate]
    count = 40
    width = prbs.bits_per_word(rate3g)
    result = tmp_path / "prbs_result.txt"
    simulate(tmp_path, "prbs_tb", [str(ROOT / "rtl" / "jurtex_prbs.sv")],
             [f"+result={result}", f"+words={count}"] + (["+rate3g"] if rate3g else []))

    rows = [line.split() for line in result.read_text().split("\n")[:-1]]
    assert len(rows) == 2 * count
    expected7 = prbs.to_words(prbs.prbs7(width * count), width)
    expected31 = prbs.to_words(prbs.prbs31(width * count), width)
    for run in ("0", "1"):
        assert [int(row[1], 16) for row in rows if row[0] == run] == expected7
        assert [int(row[2], 16) for row in rows if row[0] == run] == expected31


def run_top(tmp_path, lines, rate3g=False):
    stimulus = tmp_path / "sym_stimulus.txt"
    result = tmp_path / "sym_result.txt"
    stimulus.write_text(f"{len(lines)}\n" + "\n".join(lines) + "\n")
    simulate(tmp_path, "sym_tb", RTL, [f"+stimulus={stimulus}", f"+result={result}"]
             + (["+rate3g"] if rate3g else []))
    rows = [line.split() for line in result.read_text().split("\n")[:-1]]
    assert len(rows) == len(lines), "sym_tb wrote too few samples"
    return [(int(before_fall, 16), int(rdata, 16), int(before_rise, 16))
            for before_fall, rdata, before_rise in rows]


def idle(count):
    return ["0 0 0000 000000"] * count


def write(address, value):
    return f"1 {address:x} {value & 0xFFFF:04x} 000000"


def read(address):
    return f"0 {address:x} 0000 000000"


@pytest.mark.parametrize("rate", RATES)
def test_top_registers_and_sym_order(tmp_path, rate):
    rate3g = RATES[rate]
    width = prbs.bits_per_word(rate3g)
    generator = random.Random(5)
    taps = [generator.randint(-512, 511) for _ in range(8)]
    words = [generator.getrandbits(width) for _ in range(30)]

    lines = idle(RESET_EDGES)
    lines += [read(address) for address in range(16)]
    lines += [write(address, tap) for address, tap in enumerate(taps)]
    lines += [write(8, MODES["3tap"]), write(8, 3), write(9, 3), write(12, 0xFFFF)]
    lines += [read(address) for address in range(16)]
    first_word = len(lines) + 1
    lines += [read(0)] + [f"0 0 0000 {word:06x}" for word in words]
    lines += idle(SYM_LATENCY + 2)

    print(f"rtl: jurtex_logic at {rate}, {len(lines)} words in Icarus")
    samples = run_top(tmp_path, lines, rate3g)

    # Reset values and read-back one line after the address, with codes 3 of mode and source
    # refused and the rate read only
    reset_reads = [rdata for _, rdata, _ in samples[RESET_EDGES + 1:RESET_EDGES + 17]]
    reset_taps = [value & 0x3FF for value in ffe.quantise(ffe.TEST_TAPS)]
    assert [value & 0x3FF for value in reset_reads[:8]] == reset_taps
    assert reset_reads[8:11] == [MODES["8tap"], SOURCES["tx_data"], 1]
    assert reset_reads[11] & 0x3FF == 0x077
    assert reset_reads[12:] == [int(rate3g), 0, 0, 0]
    reads = [rdata for _, rdata, _ in samples[first_word - 16:first_word]]
    assert reads[:8] == [tap & 0xFFFF for tap in taps]
    assert reads[8:10] == [MODES["3tap"], SOURCES["tx_data"]]
    assert reads[12:] == [int(rate3g), 0, 0, 0]

    # Whole words before the falling edge, groups 0 and 1 of the next word before the rising one
    padded = words + [0] * (SYM_LATENCY + 2)
    expected = [symcheck.sym_word(codes) for codes in expected_codes(padded, taps, "3tap", rate3g)]
    early_mask = sum(0xFF << (24 * stream) for stream in range(4))
    for word in range(len(words)):
        before_fall, _, before_rise = samples[first_word + word + SYM_LATENCY]
        assert before_fall == expected[word], f"word {word}"
        assert before_rise & ~early_mask == expected[word] & ~early_mask, f"word {word}"
        assert before_rise & early_mask == expected[word + 1] & early_mask, f"word {word}"


@pytest.mark.parametrize("rate", RATES)
@pytest.mark.parametrize("source", ["prbs7", "prbs31"])
def test_top_sends_prbs(tmp_path, source, rate):
    rate3g = RATES[rate]
    width = prbs.bits_per_word(rate3g)
    count = 24
    lines = idle(RESET_EDGES) + [write(9, SOURCES[source])] + idle(count + SYM_LATENCY)
    samples = run_top(tmp_path, lines, rate3g)

    # The generator starts from its seed on the word after the write
    bits = prbs.prbs7(width * (count + 1)) if source == "prbs7" else prbs.prbs31(width * (count + 1))
    words = prbs.to_words(bits, width)
    expected = [symcheck.sym_word(codes) for codes in
                expected_codes(words, ffe.quantise(ffe.TEST_TAPS), "8tap", rate3g)]
    first_word = RESET_EDGES + 1
    for word in range(count):
        assert samples[first_word + word + SYM_LATENCY][0] == expected[word], f"word {word}"
