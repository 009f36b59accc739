"""Ramp word stream tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jurtex import prbs, rampwords, symcheck
from jurtex.rampwords import WordsError

CASES = Path(__file__).parent / "cases" / "rampwords"

# Codes of the hand-written stream's six words, symbol 0 first
KNOWN_CODES = [[0] * 16, [15] * 16, [1] + [0] * 15, [0] * 15 + [8], [0, 0, 0, 15] + [0] * 12,
               [0, 0, 0, 0, 6] + [0] * 11]


def report(text):
    print(text, flush=True)


def known_text():
    return (CASES / "known.txt").read_text()


# Reader


def test_reader_decodes_a_known_stream():
    codes = rampwords.parse(known_text(), 6)
    report(f"known stream: {codes.tolist()}")
    assert codes.tolist() == KNOWN_CODES
    words = [line.split()[-1] for line in known_text().splitlines() if " word " in line]
    assert [symcheck.codes_of(int(word, 16)) for word in words] == KNOWN_CODES


def test_reader_decodes_as_the_stream_reference_does():
    generator = np.random.default_rng(11)
    rows = generator.integers(0, 16, size=(50, 16))
    digits = [f"{symcheck.sym_word(row.tolist()):024x}" for row in rows]
    assert rampwords.codes_of_words(digits).tolist() == rows.tolist()
    report(f"{len(rows)} random words decode to the codes that built them")


def damaged(damage):
    text = known_text()
    if damage == "garbled":
        return text.replace("word 2 sym 000000000000000000000002", "word 2 sym 0000000000000000000000g2")
    if damage == "cut_line":
        return text.replace("word 3 sym 001000000000000000000000", "word 3 sym 00100000000000000000")
    if damage == "missing_word":
        return "".join(line for line in text.splitlines(keepends=True) if " word 4 " not in line)
    if damage == "short":
        return "".join(line for line in text.splitlines(keepends=True)
                       if " word 5 " not in line and "done" not in line)
    if damage == "no_done":
        return text.replace("rampwords_tb: done 6 words\n", "")
    if damage == "done_count":
        return text.replace("done 6 words", "done 5 words")
    if damage == "swapped_words":
        return text.replace("word 1 sym", "word 9 sym").replace("word 2 sym", "word 1 sym").replace(
            "word 9 sym", "word 2 sym")
    if damage == "stray_line":
        return text.replace("rampwords_tb: word 3", "%Warning: stray\nrampwords_tb: word 3")
    if damage == "idle_input":
        return text.replace("word 0 sym 000000000000000000000000", "word 0 sym 000000000000000000010000")
    if damage == "wrong_tap":
        return text.replace("register 2 reads 65438", "register 2 reads 65437")
    if damage == "wrong_source":
        return text.replace("register 9 reads 2", "register 9 reads 1")
    if damage == "no_registers":
        return "".join(line for line in text.splitlines(keepends=True) if "register" not in line)
    if damage == "empty":
        return ""
    raise AssertionError(damage)


@pytest.mark.parametrize("damage", ["garbled", "cut_line", "missing_word", "short", "no_done", "done_count",
                                    "swapped_words", "stray_line", "idle_input", "wrong_tap", "wrong_source",
                                    "no_registers", "empty"])
def test_reader_fails_on_a_damaged_stream(damage):
    with pytest.raises(WordsError) as failure:
        rampwords.parse(damaged(damage), 6)
    report(f"{damage}: {failure.value}")


def test_reader_fails_on_more_or_fewer_words_than_asked():
    for words in (5, 7):
        with pytest.raises(WordsError) as failure:
            rampwords.parse(known_text(), words)
        report(f"asked for {words} of 6 words: {failure.value}")


# Alignment


def python_stream(offset, words):
    """Codes of words of the Python FFE over PRBS31 from bit offset, with the bits before it"""
    count = words * rampwords.WORD_CODES
    bits = np.array(prbs.prbs31(offset + count + 1), dtype=np.int64)
    codes = rampwords.reference(bits)[offset:offset + count]
    return codes.reshape(words, rampwords.WORD_CODES), bits


@pytest.mark.parametrize("offset", [0, 367, 368, 369, 4003, rampwords.SEARCH_BITS - 1])
def test_alignment_finds_a_known_offset(offset):
    codes, bits = python_stream(offset, 40)
    found, stream = rampwords.align(codes)
    report(f"words from bit {offset}: aligned at bit {found}")
    assert found == offset
    assert stream.tolist() == bits.tolist()


def test_alignment_fails_beyond_its_search():
    codes, _ = python_stream(5000, 8)
    with pytest.raises(WordsError, match="0 offsets within 4096 bits") as failure:
        rampwords.align(codes, search=4096)
    report(f"words from bit 5000, search of 4096 bits: {failure.value}")


def test_alignment_fails_on_a_wrong_first_word_or_too_few_codes():
    codes, _ = python_stream(368, 8)
    codes[0, 3] = (codes[0, 3] + 1) % 16
    with pytest.raises(WordsError, match="0 offsets") as failure:
        rampwords.align(codes)
    report(f"first word changed: {failure.value}")
    with pytest.raises(WordsError, match="fewer than a word"):
        rampwords.align(codes.ravel()[:10])


# Reference check


def test_reference_check_passes_every_word():
    codes, _ = python_stream(368, 300)
    offset, stream = rampwords.align(codes)
    assert rampwords.check(codes, offset, stream) == 300


@pytest.mark.parametrize("word, symbol", [(5, 0), (17, 9), (299, 15)])
def test_reference_check_catches_one_flipped_code(word, symbol):
    codes, _ = python_stream(368, 300)
    offset, stream = rampwords.align(codes)
    codes[word, symbol] ^= 1
    with pytest.raises(WordsError) as failure:
        rampwords.check(codes, offset, stream)
    report(f"code {symbol} of word {word} flipped: {failure.value}")
    assert str(failure.value).startswith("1 of 300 words") and f"first word {word}:" in str(failure.value)


def test_reference_check_fails_on_a_short_bit_stream():
    codes, _ = python_stream(368, 20)
    offset, stream = rampwords.align(codes)
    with pytest.raises(WordsError, match="do not reach"):
        rampwords.check(codes, offset, stream[:-2])


# Build and run


def stamped(folder, digests=None):
    """A stand-in binary folder with the stamp that make writes"""
    digests = rampwords.source_digests() if digests is None else digests
    (folder / rampwords.STAMP_NAME).write_text("".join(f"{digest}  {name}\n" for name, digest in digests.items()))


def fake_binary(folder, script):
    binary = folder / "rampwords_tb"
    binary.write_text("#!/bin/sh\n" + script)
    binary.chmod(0o755)
    stamped(folder)
    return binary


def test_build_check_takes_current_sources(tmp_path):
    binary = fake_binary(tmp_path, "exit 0\n")
    rampwords.check_build(binary)


@pytest.mark.parametrize("damage", ["no_binary", "no_stamp", "stale", "dropped", "garbled"])
def test_build_check_fails_on_a_missing_or_stale_build(tmp_path, damage):
    binary = fake_binary(tmp_path, "exit 0\n")
    digests = rampwords.source_digests()
    if damage == "no_binary":
        binary.unlink()
    elif damage == "no_stamp":
        (tmp_path / rampwords.STAMP_NAME).unlink()
    elif damage == "stale":
        stamped(tmp_path, {**digests, "rtl/jurtex_ffe.sv": "0" * 64})
    elif damage == "dropped":
        stamped(tmp_path, {name: digest for name, digest in digests.items() if name != rampwords.TESTBENCH})
    else:
        (tmp_path / rampwords.STAMP_NAME).write_text("not a digest\n")
    with pytest.raises(WordsError) as failure:
        rampwords.check_build(binary)
    report(f"{damage}: {failure.value}")


@pytest.mark.parametrize("script, message", [
    ("exit 3\n", "exited with 3"),
    ("echo '%Error: crashed'; exit 1\n", "exited with 1"),
    ("exit 0\n", "wrote no"),
])
def test_run_fails_when_the_binary_fails(tmp_path, script, message):
    binary = fake_binary(tmp_path, script)
    with pytest.raises(WordsError, match=message) as failure:
        rampwords.run(tmp_path / "run", 6, binary=binary)
    report(f"{script.strip()}: {failure.value}")


def test_run_reads_the_file_that_the_binary_writes(tmp_path):
    (tmp_path / "known.txt").write_text(known_text())
    script = ('for argument; do case "$argument" in +output=*) cp "' + str(tmp_path / "known.txt")
              + '" "${argument#+output=}";; esac; done\n')
    binary = fake_binary(tmp_path, script)
    codes = rampwords.run(tmp_path / "run", 6, binary=binary)
    assert codes.tolist() == KNOWN_CODES


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The Makefile's own build of the stream bench in a scratch build folder"""
    folder = tmp_path_factory.mktemp("build")
    report("rampwords: building the stream bench with make and Verilator")
    made = subprocess.run(["make", "-C", str(rampwords.ROOT), f"BUILD={folder}", "rampwords"],
                          capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": ""})
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    return folder / "rampwords" / "rampwords_tb"


def test_logic_stream_equals_the_python_reference(built, tmp_path):
    codes = rampwords.run(tmp_path, 200, binary=built)
    offset, stream = rampwords.align(codes)
    compared = rampwords.check(codes, offset, stream)
    report(f"logic in Verilator: 200 words from bit {offset} of PRBS31, {compared} compared")
    assert compared == 200
    assert offset % rampwords.WORD_CODES == 0


def test_logic_stream_follows_the_taps_written(built, tmp_path):
    taps = [0, 256, -64, 16, 0, 0, -8, 4]
    codes = rampwords.run(tmp_path, 100, binary=built, taps=taps)
    offset, stream = rampwords.align(codes, taps=taps)
    assert rampwords.check(codes, offset, stream, taps=taps) == 100
    with pytest.raises(WordsError):
        rampwords.check(codes, offset, stream)
    report(f"logic with taps {taps}: aligned at bit {offset}, equal to the Python FFE with those taps only")


def test_missing_verilator_fails_the_build(tmp_path):
    made = subprocess.run(["make", "-C", str(rampwords.ROOT), f"BUILD={tmp_path}", "rampwords"],
                          capture_output=True, text=True, env={**os.environ, "PATH": str(tmp_path), "MAKEFLAGS": ""},
                          executable=shutil.which("make"))
    report(f"make without verilator: exit {made.returncode}, {made.stdout.strip()} {made.stderr.strip()}")
    assert made.returncode != 0
    assert "verilator is not on PATH" in made.stdout + made.stderr
    assert not (tmp_path / "rampwords" / "rampwords_tb").exists()
