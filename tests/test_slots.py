"""Slot timing of the four streams"""

import json

import numpy as np
import pytest

from jurtex import prbs, rates, slots

RATE = rates.RATE_3G
START = 9.6e-9
EDGE = 40e-12
STEP = 1e-12

# Planted terms in ps: position [position, direction], run class [class - 1, direction], one stream's skew
POSITION_PS = np.array([[3.0, -2.0], [-6.5, 4.0], [1.5, 9.0], [0.0, -3.5]])
CLASS_PS = np.array([[0.0, 0.0], [2.0, 1.0], [3.5, 1.5], [4.5, 2.5], [6.0, 3.0]])
SKEW_PS = np.array([0.0, 4.0, -3.0, 8.0])

# The same run term a run, runs 5 to 7 pooled
RUN_PS = CLASS_PS[[0, 1, 2, 3, 4, 4, 4]]


def planted_errors(bits):
    """Each stream's crossing errors in s as planted, with the index, direction and run of each"""
    found = []
    for k, row in enumerate(bits):
        indices, columns, runs = slots.transitions(row)
        scale = k + 1.0
        errors = (scale * POSITION_PS[indices % 4, columns] + scale * RUN_PS[runs - 1, columns]
                  + SKEW_PS[k]) * 1e-12
        found.append((indices, columns, errors))
    return found


def waveform(bits, planted):
    """Differential pads of four streams, each a linear ramp through zero at every planted crossing"""
    times = np.arange(0.0, START + (bits.shape[1] + 4) * RATE.ui, STEP)
    pads = np.zeros((times.size, slots.STREAMS))
    for k, (indices, columns, errors) in enumerate(planted):
        crossings = START + indices * RATE.ui + errors
        knots, levels = [0.0], [-1.0]
        for crossing, column in zip(crossings, columns):
            old, new = (-1.0, 1.0) if column == 0 else (1.0, -1.0)
            knots += [crossing - EDGE / 2, crossing + EDGE / 2]
            levels += [old, new]
        pads[:, k] = np.interp(times, knots, levels)
    return times, pads


@pytest.fixture(scope="module")
def case():
    print("building four synthetic streams with planted errors")
    bits = slots.stream_bits(RATE)
    planted = planted_errors(bits)
    times, pads = waveform(bits, planted)
    return bits, planted, times, pads


def test_patterns_hold_one_period_in_whole_words():
    sequence = np.array(prbs.prbs7(127))
    for rate, count in [(rates.RATE_2G, 128), (rates.RATE_3G, 144)]:
        print(f"checking the streams' bits at {rate.name}")
        bits = slots.stream_bits(rate)
        assert bits.shape == (slots.STREAMS, count)
        slots.check_bits(bits)
        for row, start in zip(bits, slots.STARTS):
            assert np.array_equal(row[-127:], np.roll(sequence, -start))
            assert np.array_equal(row[:-127], np.roll(sequence, count - 127 - start)[:count - 127])
        assert len({tuple(row[:32]) for row in bits}) == slots.STREAMS


def test_plain_prbs7_holds_every_pooled_class():
    print("counting the pooled run classes of one PRBS7 period")
    _, columns, runs = slots.transitions(slots.stream_pattern(0, 127))
    classes = slots.run_class(runs)
    counts = [[np.count_nonzero((classes == run) & (columns == column)) for column in (0, 1)]
              for run in range(1, 6)]

    # Count PRBS7's 16, 8, 4, 2 and 2 edges a direction, less the rise after the period's last
    # single zero, which the sent bits hold low, and with bit 0's rise out of the held low level
    assert counts == [[15, 16], [8, 8], [4, 4], [2, 2], [3, 2]]
    assert slots.class_shortfall(slots.stream_pattern(0, 127)) == []


def test_planted_errors_are_recovered(case):
    print("fitting the synthetic streams")
    bits, planted, times, pads = case
    timing = slots.fit(times, pads, bits, RATE, after=START / 2)

    # Recover each term to 0.1 ps, less the grid start that the fit takes as the mean of all errors
    mean = np.mean(np.concatenate([errors for _, _, errors in planted]))
    for k in range(slots.STREAMS):
        scale = k + 1.0
        expected_position = (scale * POSITION_PS + SKEW_PS[k]) * 1e-12 - mean
        assert np.abs(timing.position[k] - expected_position).max() < 0.1e-12
        assert np.abs(timing.run[k] - scale * RUN_PS * 1e-12).max() < 0.1e-12
        assert timing.residual[k] < 0.05e-12
        assert timing.crossings[k] == planted[k][0].size
    classes = [(k + 1.0) * (POSITION_PS[:, None, :] + RUN_PS[None, :, :]) + SKEW_PS[k] for k in range(4)]
    spread = (np.max(classes) - np.min(classes)) * 1e-12
    assert abs(timing.spread() - spread) < 0.1e-12
    print("\n".join(timing.summary()))


def test_swapped_direction_is_caught(case):
    print("fitting a stream with its polarity swapped")
    bits, _, times, pads = case
    swapped = pads.copy()
    swapped[:, 2] = -swapped[:, 2]
    with pytest.raises(slots.SlotError, match="stream 2's crossing 0 goes the other way"):
        slots.fit(times, swapped, bits, RATE, after=START / 2)


def test_extra_crossing_is_caught(case):
    print("fitting a stream with one crossing too many")
    bits, _, times, pads = case
    early = pads.copy()
    early[(times > START - 2e-9) & (times < START - 1.9e-9), 1] = 1.0
    with pytest.raises(slots.SlotError, match="stream 1's pads crossed .* times for .* transitions"):
        slots.fit(times, early, bits, RATE, after=START / 2)


def test_wrong_bits_are_caught(case):
    print("fitting against another stream's bits")
    bits, _, times, pads = case
    swapped = bits[[1, 0, 2, 3]]
    with pytest.raises(slots.SlotError, match="stream 0"):
        slots.fit(times, pads, swapped, RATE, after=START / 2)


@pytest.mark.parametrize("change", ["nan", "short", "three", "time", "bits"])
def test_bad_input_fails(case, change):
    print(f"fitting a {change} input")
    bits, _, times, pads = case
    if change == "nan":
        pads = pads.copy()
        pads[1000, 3] = np.nan
    elif change == "short":
        pads = pads[:-1]
    elif change == "three":
        pads = pads[:, :3]
    elif change == "time":
        times = times[::-1]
    else:
        bits = bits.copy()
        bits[0, 5] = 2
    with pytest.raises(slots.SlotError):
        slots.fit(times, pads, bits, RATE, after=START / 2)


def test_too_few_transitions_fail(case):
    print("fitting bits that never hold a run longer than two")
    bits, _, times, pads = case
    short = np.tile([0, 1, 1], (4, 130))
    with pytest.raises(slots.SlotError, match="too few transitions of run 1 falling"):
        slots.fit(times, pads, short, RATE, after=START / 2)


def test_missing_pooled_class_fails(case):
    print("fitting bits whose longest falling run is four")
    bits, _, times, pads = case

    # Stream 2 keeps its edges but its runs of ones stop at four, so runs of five or more never fall
    runs = [1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0]
    capped = bits.copy()
    capped[2] = np.resize(runs, bits.shape[1])
    with pytest.raises(slots.SlotError, match=r"stream 2's bits .* of run 5 or more falling \(0\)"):
        slots.fit(times, pads, capped, RATE, after=START / 2)
    assert slots.class_shortfall(capped[2]) == ["run 5 or more falling (0)"]


def test_start_that_cuts_a_class_fails():
    print("checking a start whose held low level cuts a run of four")
    missing = slots.class_shortfall(slots.stream_pattern(35, 128))
    assert missing == ["run 4 falling (1)"]
    with pytest.raises(slots.SlotError, match="stream 1's bits hold too few transitions of run 4 falling"):
        slots.check_bits(np.array([slots.stream_pattern(start, 128) for start in (0, 35, 21, 70)]))


def hand_timing():
    """Tables with a distinct value in every entry, so that a wrong index shows"""
    position = np.arange(32, dtype=float).reshape(4, 4, 2) * 1e-12
    run = np.arange(56, dtype=float).reshape(4, 7, 2) * 1e-15
    run[:, 0] = 0
    return slots.StreamTiming("2g", rates.RATE_2G.ui, position, run, np.full(4, 0.5e-12), np.full(4, 100))


def test_offsets_by_hand():
    print("working offsets by hand")
    timing = hand_timing()
    position, run = timing.position, timing.run

    # 0111 to 1000 moves every bit: bits 0 to 2 fall after a run of 3, bit 3 rises after a long run
    result = timing.offsets([7, 7, 7, 8], previous_code=0)
    assert np.all(result[1:3] == 0)
    expected_first = [position[k, 0, 0] + run[k, 6, 0] for k in range(3)] + [0.0]
    assert np.array_equal(result[0], expected_first)
    expected_last = [position[k, 3, 1] + run[k, 2, 1] for k in range(3)] + [position[3, 3, 0] + run[3, 6, 0]]
    assert np.array_equal(result[3], expected_last)
    assert np.all(timing.offsets([8], previous_code=7) != 0)

    # Repeated codes give zeros
    assert np.all(timing.offsets([5] * 9, previous_code=5) == 0)

    # Count runs per bit: bit 0 toggles, bit 1 is 00110110, bit 2 is 11111000, bit 3 holds
    result = timing.offsets([5, 4, 7, 6, 5, 2, 3, 0], previous_code=0)
    assert result[0, 0] == position[0, 0, 0] + run[0, 6, 0]
    assert result[1, 0] == position[0, 1, 1] and result[2, 0] == position[0, 2, 0]
    assert result[2, 1] == position[1, 2, 0] + run[1, 6, 0]
    assert result[4, 1] == position[1, 0, 1] + run[1, 1, 1]
    assert result[5, 1] == position[1, 1, 0]
    assert result[7, 1] == position[1, 3, 1] + run[1, 1, 1]
    assert result[5, 2] == position[2, 1, 1] + run[2, 4, 1]
    assert np.all(result[[0, 1, 3, 6], 1] == 0) and np.all(result[1:5, 2] == 0) and np.all(result[6:, 2] == 0)
    assert np.all(result[:, 3] == 0)


def test_previous_code_counts_as_held():
    print("checking the run before the first symbol")
    timing = hand_timing()
    result = timing.offsets([0, 0], previous_code=15)
    assert np.allclose(result[0], [timing.position[k, 0, 1] + timing.run[k, 6, 1] for k in range(4)], atol=0)


@pytest.mark.parametrize("codes, previous", [([], 0), ([16], 0), ([-1], 0), ([1.5], 0), ([[1, 2]], 0),
                                             ([1], 16), ([1], None)],
                         ids=["empty", "high", "negative", "fraction", "matrix", "previous", "none"])
def test_bad_codes_fail(codes, previous):
    print(f"asking offsets of {codes} after {previous}")
    with pytest.raises(slots.SlotError):
        hand_timing().offsets(codes, previous_code=previous)


def test_spread_picks_both_orders():
    print("checking the spread with the latest and earliest class in either stream")
    position = np.zeros((4, 4, 2))
    run = np.zeros((4, 7, 2))
    position[1, 2, 0] = 5e-12
    run[2, 3, 1] = -7e-12
    position[0, 1, 1], run[0, 5, 1] = 3e-12, 4e-12
    timing = slots.StreamTiming("3g", RATE.ui, position, run, np.zeros(4), np.full(4, 100))
    assert timing.spread() == pytest.approx(14e-12)
    timing = slots.StreamTiming("3g", RATE.ui, -position, -run, np.zeros(4), np.full(4, 100))
    assert timing.spread() == pytest.approx(14e-12)


def test_save_and_load(tmp_path):
    print("saving and loading a record")
    timing = hand_timing()
    path = tmp_path / "timing.json"
    timing.save(path)
    loaded = slots.StreamTiming.load(path)
    assert np.array_equal(loaded.position, timing.position) and np.array_equal(loaded.run, timing.run)
    assert loaded.rate == "2g" and loaded.ui == timing.ui
    assert np.array_equal(loaded.offsets([3, 12, 0, 9]), timing.offsets([3, 12, 0, 9]))


def test_bad_records_fail(tmp_path):
    print("loading missing and garbled records")
    with pytest.raises(slots.SlotError, match="missing"):
        slots.StreamTiming.load(tmp_path / "none.json")
    hand_timing().save(tmp_path / "good.json")
    record = json.loads((tmp_path / "good.json").read_text())
    for name, change in [("nan", ("run_s", float("nan"))), ("shape", ("position_s", [[0.0]])),
                         ("rate", ("rate", "5g")), ("gone", ("residual_s", None))]:
        changed = dict(record)
        key, value = change
        if key == "run_s":
            changed[key] = [[[value, 0.0]] * 7] * 4
        elif value is None:
            del changed[key]
        else:
            changed[key] = value
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(changed))
        with pytest.raises(slots.SlotError):
            slots.StreamTiming.load(path)
    (tmp_path / "text.json").write_text("slots")
    with pytest.raises(slots.SlotError, match="not a slot timing record"):
        slots.StreamTiming.load(tmp_path / "text.json")
