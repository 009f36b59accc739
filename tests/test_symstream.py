"""Logic symbol stream tests"""

import pytest

from jurtex import ffe, prbs, symstream
from jurtex.symstream import StreamError

WORDS = 24
COMPARED = 16


@pytest.fixture(scope="module")
def streams(tmp_path_factory):
    image = symstream.build(tmp_path_factory.mktemp("symstream"))
    print(f"symstream: simulating {WORDS} words in each mode at each rate")
    return {(mode, rate3g): symstream.run(image, mode, WORDS, rate3g=rate3g)
            for mode in ("off", "8tap") for rate3g in (False, True)}


@pytest.mark.parametrize("rate3g", [False, True], ids=["2g", "3g"])
@pytest.mark.parametrize("mode", ["off", "8tap"])
def test_rtl_stream_equals_ffe_reference(streams, mode, rate3g):
    # Compare from the word before PRBS7's first, which still holds the zeros before it
    start = symstream.first_word(streams["off", rate3g])
    print(f"symstream: PRBS7 starts at word {start}")
    assert 1 <= start <= WORDS - COMPARED - 1
    bits = prbs.prbs7((COMPARED + 1) * prbs.bits_per_word(rate3g))
    expected = symstream.reference_words(bits, mode, COMPARED + 1, rate3g=rate3g)
    found = streams[mode, rate3g].words[start - 1:start + COMPARED]
    mismatched = [n - 1 for n, (got, want) in enumerate(zip(found, expected)) if got != want]
    assert mismatched == []


def test_stream_starts_on_the_same_word_at_both_rates(streams):
    assert symstream.first_word(streams["off", False]) == symstream.first_word(streams["off", True])
    assert len(streams["off", False].words[0]) == 64
    assert len(streams["off", True].words[0]) == 96


def test_reference_differs_between_modes():
    bits = prbs.prbs7(5 * prbs.WORD_BITS)
    assert symstream.reference_words(bits, "off", 4) != symstream.reference_words(bits, "8tap", 4)


def test_to_vector_bit_order():
    # sym[0] and sym[95] at 3 Gb/s; stream 3's d15 is sym[87], element 63 at 2 Gb/s
    vector = symstream.to_vector("800000" + "0" * 17 + "1", rate3g=True)
    assert len(vector) == 96 and vector[0] == 1 and vector[95] == 1 and sum(vector) == 2
    vector = symstream.to_vector("008000" + "0" * 17 + "1")
    assert len(vector) == 64 and vector[0] == 1 and vector[63] == 1 and sum(vector) == 2


def test_to_vector_rejects_idle_inputs_at_2g():
    with pytest.raises(StreamError):
        symstream.to_vector("010000" + "0" * 18)
    with pytest.raises(StreamError):
        symstream.to_vector("0" * 16)


def good_log(words=3, schedule=False):
    lines = ["symstream_tb: mode 0, rate3g 0, PRBS7 selected"]
    lines += [f"symstream_tb: word {n} sym {n:024x}" for n in range(words)]
    if schedule:
        lines.append("symstream_tb: schedule words 4096 pull_up_words 128 pull_down_words 128 decisions 32")
    lines.append("symstream_tb: done")
    return "\n".join(lines) + "\n"


def test_parse_schedule():
    stream = symstream.parse(good_log(schedule=True), "off", 3, schedule=True)
    assert stream.words[1][0] == 1 and stream.words[2][1] == 1
    assert stream.schedule.pull_up_duty == pytest.approx(128 / 4096)
    assert stream.schedule.decisions == 32


@pytest.mark.parametrize("log, schedule", [
    ("", False),
    (good_log().replace("symstream_tb: done\n", ""), False),
    (good_log().replace("word 1 ", "word 7 "), False),
    (good_log().replace("0000000000000002", "00000000000000x2"), False),
    (good_log().replace("000000000000000000000002", "100000000000000000000002"), False),
    (good_log(words=2), False),
    (good_log(), True),
    (good_log(schedule=True).replace("decisions 32", "decisions 0"), True),
], ids=["empty", "no done line", "word out of order", "unknown bit", "idle input set",
         "word missing",
        "schedule missing", "no decisions"])
def test_garbled_log_fails(log, schedule):
    with pytest.raises(StreamError):
        symstream.parse(log, "off", 3, schedule)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(StreamError):
        symstream.run(tmp_path / "missing.vvp", "5tap", 4)


def test_codes_from_vector_undoes_sym_vector():
    codes = [(5 * n + 3) % 16 for n in range(16)]
    assert symstream.codes_from_vector(ffe.sym_vector(codes)) == codes
    codes = [(7 * n + 1) % 16 for n in range(24)]
    assert symstream.codes_from_vector(ffe.sym_vector(codes)) == codes
    vector = [0] * 64
    vector[16 * 3 + 1] = 1
    assert symstream.codes_from_vector(vector) == [8] + [0] * 15
    with pytest.raises(StreamError):
        symstream.codes_from_vector(vector[:-1])
    with pytest.raises(StreamError):
        symstream.codes_from_vector(vector[:-1] + [2])
