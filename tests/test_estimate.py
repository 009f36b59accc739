"""Pulse response estimate tests"""

import numpy as np
import pytest

from jurtex import estimate, prbs, solver

# Half the differential swing at the far end, V
HALF_SWING = 0.3

SAMPLES_PER_UI = 16
TRAINING_BITS = 9 * prbs.WORD_BITS_3G
SEARCH = (0, 10)

# Noise-free cursors must match to 10 uV, against cursors of 20 to 230 mV
TOLERANCE = 1e-5

# Two-pole channels, slow and fast time constants in UI
CLOSED = (2.5, 0.5)
OPEN = (0.5, 0.25)


def report(text):
    print(text, flush=True)


def step(t, slow, fast):
    """Step response of two real poles, t in UI"""
    t = np.maximum(t, 0.0)
    return 1.0 - (slow * np.exp(-t / slow) - fast * np.exp(-t / fast)) / (slow - fast)


def pulse(t, channel):
    return HALF_SWING * (step(t, *channel) - step(t - 1.0, *channel))


def peak_time(channel):
    """Time of the pulse's peak, where the impulse response equals itself a UI earlier"""
    slow, fast = channel

    def impulse(t):
        return (np.exp(-t / slow) - np.exp(-t / fast)) / (slow - fast)

    low, high = 1.0, 20.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if impulse(middle) > impulse(middle - 1.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def waveform(channel, bits, lead, offset=0.0, samples_per_ui=SAMPLES_PER_UI):
    """Far end on a grid of samples_per_ui, each bit's pulse starting lead UI after its own UI begins"""
    bits = np.asarray(bits)
    times = np.arange((bits.size + 4) * samples_per_ui) / samples_per_ui
    start = np.arange(bits.size) + lead
    levels = 2.0 * bits - 1.0
    return offset + (levels[None, :] * pulse(times[:, None] - start[None, :], channel)).sum(axis=1)


def known_cursors(channel, lead, phase, delay):
    """h_-2 .. h_40 of bit 0, sampled at phase samples into each UI with its main cursor delay UI in"""
    return pulse(delay + phase / SAMPLES_PER_UI - lead + np.arange(-estimate.PRE, estimate.POST + 1), channel)


def error(result, cursors):
    return float(np.abs(result.cursors - cursors).max())


# Known channels


@pytest.mark.parametrize("channel, closed", [(CLOSED, True), (OPEN, False)])
def test_known_channel_recovered(channel, closed):
    bits = prbs.prbs7(TRAINING_BITS)
    wave = waveform(channel, bits, 1.0)
    phase = estimate.pick_phase(wave, SAMPLES_PER_UI, bits, SEARCH)
    result = phase.estimate
    cursors = known_cursors(channel, 1.0, phase.offset, result.delay)
    isi = np.abs(cursors).sum() - cursors[estimate.PRE]
    report(f"channel {channel}: offset {phase.offset}/{SAMPLES_PER_UI}, delay {result.delay}, "
           f"main {result.main() * 1e3:.3f} mV, ISI {isi * 1e3:.3f} mV, error {error(result, cursors):.2e} V, "
           f"residual {result.residual:.2e} V over {result.rows} samples")
    assert (isi > cursors[estimate.PRE]) == closed
    assert error(result, cursors) < TOLERANCE
    assert abs(result.offset) < TOLERANCE and result.residual < TOLERANCE

    # Check the tolerance against a doubled or shifted pulse
    assert error(result, 2 * cursors) > 100 * TOLERANCE
    assert error(result, np.roll(cursors, 1)) > 100 * TOLERANCE


def test_offset_is_taken_apart_from_the_cursors():
    bits = prbs.prbs7(TRAINING_BITS)
    samples = waveform(OPEN, bits, 1.0, offset=0.02, samples_per_ui=1)
    result = estimate.estimate(bits, samples, 2)
    cursors = known_cursors(OPEN, 1.0, 0, 2)
    report(f"offset {result.offset * 1e3:.4f} mV, cursor error {error(result, cursors):.2e} V")
    assert result.offset == pytest.approx(0.02, abs=TOLERANCE)
    assert error(result, cursors) < TOLERANCE


def test_fewest_samples_for_the_unknowns():
    # 44 unknowns need 88 samples, each with 40 bits before it and 2 after
    bits = prbs.prbs7(87 + estimate.PRE + estimate.POST + 1)
    samples = waveform(OPEN, bits, 1.0, samples_per_ui=1)
    result = estimate.estimate(bits, samples, 2)
    assert result.rows == 88
    assert error(result, known_cursors(OPEN, 1.0, 0, 2)) < TOLERANCE
    with pytest.raises(estimate.EstimateError, match="87 samples .* fewer than the 88"):
        estimate.estimate(bits[:-1], samples, 2)


def test_tail_beyond_the_last_cursor_shows_in_the_residual():
    # A third pole of 40 UI leaves 37 % of the main cursor beyond h_40, which the fit can only see as noise
    def long_pulse(t):
        return pulse(t, (0.8, 0.3)) + 0.6 * HALF_SWING * (step(t, 40.0, 1e-9) - step(t - 1.0, 40.0, 1e-9))

    bits = np.array(prbs.prbs7(TRAINING_BITS))
    times = np.arange(bits.size + 4.0)
    start = np.arange(bits.size) + 1.0
    samples = ((2.0 * bits - 1.0)[None, :] * long_pulse(times[:, None] - start[None, :])).sum(axis=1)
    result = estimate.estimate(bits, samples, 2)
    cursors = long_pulse(1.0 + np.arange(-estimate.PRE, estimate.POST + 1))
    beyond = long_pulse(1.0 + np.arange(estimate.POST + 1, 400)).sum()
    found, known = estimate.taps(result).steps, solver.solve(cursors, 1).steps
    report(f"tail beyond h_40 {beyond / cursors[estimate.PRE]:.2f} of the main cursor: residual "
           f"{result.residual * 1e3:.2f} mV, cursor error {error(result, cursors) * 1e3:.2f} mV, taps {found}, known {known}")
    assert result.residual > 1e-3
    assert max(abs(a - b) for a, b in zip(found, known)) <= 1


# Alignment


def test_alignment_moves_onto_the_largest_cursor():
    # A slow channel's first postcursor is within 1 % of its main cursor here, and the correlation lands a UI late
    channel = (4.0, 1.0)
    bits = prbs.prbs7(138)
    samples = waveform(channel, bits, 1.0, samples_per_ui=1)
    levels = estimate.symbols(bits)
    scores = [estimate.correlation(levels, samples, delay) for delay in range(SEARCH[0], SEARCH[1] + 1)]
    late = estimate.estimate(bits, samples, 4)
    result = estimate.align(bits, samples, SEARCH)
    report(f"correlation picks delay {int(np.argmax(scores))}, whose largest cursor is "
           f"{int(np.argmax(late.cursors)) - estimate.PRE}; aligned delay {result.delay}, "
           f"h0 {result.main() * 1e3:.3f} mV, h1 {result.cursor(1) * 1e3:.3f} mV")
    assert int(np.argmax(scores)) == 4 and int(np.argmax(late.cursors)) == estimate.PRE - 1
    assert result.delay == 3 and int(np.argmax(result.cursors)) == estimate.PRE
    with pytest.raises(estimate.EstimateError, match="larger than the main cursor"):
        estimate.solver_pulse(late)


def test_largest_cursor_outside_the_search_fails():
    bits = prbs.prbs7(TRAINING_BITS)
    samples = waveform(OPEN, bits, 6.0, samples_per_ui=1)
    with pytest.raises(estimate.EstimateError, match="outside the search"):
        estimate.align(bits, samples, (0, 5))


# Sampling phase


@pytest.mark.parametrize("channel", [CLOSED, OPEN])
def test_phase_of_the_largest_main_cursor(channel):
    # Start each pulse so that its peak falls exactly on a grid sample
    peak = peak_time(channel)
    lead = np.ceil(peak * SAMPLES_PER_UI) / SAMPLES_PER_UI - peak + 1.0
    right = int(round((lead + peak) * SAMPLES_PER_UI)) % SAMPLES_PER_UI
    wrong = (right + SAMPLES_PER_UI // 2) % SAMPLES_PER_UI
    bits = prbs.prbs7(TRAINING_BITS)
    wave = waveform(channel, bits, lead)

    # Try both orders, then every offset
    for candidates in ([right, wrong], [wrong, right]):
        phase = estimate.pick_phase(wave, SAMPLES_PER_UI, bits, SEARCH, candidates)
        report(f"channel {channel}, candidates {candidates}: main cursors "
               f"{ {offset: round(value * 1e3, 3) for offset, value in phase.main_cursors.items()} } mV, "
               f"picked {phase.offset}")
        assert phase.offset == right
        assert phase.main_cursors[wrong] < phase.main_cursors[right]
    assert estimate.pick_phase(wave, SAMPLES_PER_UI, bits, SEARCH).offset == right


def test_bad_offsets_fail():
    bits = prbs.prbs7(TRAINING_BITS)
    wave = waveform(OPEN, bits, 1.0)
    for offsets, message in (([], "no sampling offset"), ([SAMPLES_PER_UI], "not a sample within one UI")):
        with pytest.raises(estimate.EstimateError, match=message):
            estimate.pick_phase(wave, SAMPLES_PER_UI, bits, SEARCH, offsets)
    with pytest.raises(estimate.EstimateError, match="samples per UI"):
        estimate.pick_phase(wave, 0, bits, SEARCH)


# Noise


def test_noise_gives_its_rms_as_the_residual():
    rms = 3e-3
    bits = prbs.prbs7(TRAINING_BITS)
    clean = waveform(CLOSED, bits, 1.0, samples_per_ui=1)
    cursors = known_cursors(CLOSED, 1.0, 0, 2)
    generator = np.random.default_rng(11)
    results = [estimate.estimate(bits, clean + generator.normal(0.0, rms, clean.size), 2) for _ in range(16)]

    # Each fit's variance spreads by sqrt(2 / 130 degrees of freedom), 12 %, so the mean of 16 spreads by 3 %
    variance = np.mean([result.residual ** 2 for result in results])

    # Bound each cursor's error at 5 of its own sigma, about one chance in 2,500 over all 688
    rows = estimate.fit_rows(len(bits), clean.size, 2, estimate.PRE, estimate.POST)
    matrix = np.hstack([estimate.toeplitz(estimate.symbols(bits), 2, rows, estimate.PRE, estimate.POST),
                        np.ones((rows.size, 1))])
    sigma = rms * np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)))[:-1]
    worst = max(np.abs((result.cursors - cursors) / sigma).max() for result in results)
    report(f"noise {rms * 1e3:.1f} mV rms: residual {np.sqrt(variance) * 1e3:.3f} mV rms over 16 fits of "
           f"{results[0].rows} samples, cursor sigma {sigma.min() * 1e3:.3f} to {sigma.max() * 1e3:.3f} mV, "
           f"worst error {worst:.2f} sigma")
    assert variance == pytest.approx(rms ** 2, rel=0.1)
    assert worst < 5.0


# Taps


@pytest.mark.parametrize("channel", [CLOSED, OPEN])
def test_taps_from_the_estimate_equal_those_of_the_known_pulse(channel):
    peak = peak_time(channel)
    lead = np.ceil(peak * SAMPLES_PER_UI) / SAMPLES_PER_UI - peak + 1.0
    bits = prbs.prbs7(TRAINING_BITS)
    phase = estimate.pick_phase(waveform(channel, bits, lead), SAMPLES_PER_UI, bits, SEARCH)
    found = estimate.taps(phase.estimate)

    # Compare with the known cursors at the same phase
    known = solver.solve(known_cursors(channel, lead, phase.offset, phase.estimate.delay), 1)
    gap = np.abs(found.taps - known.taps).max() * solver.STEP
    report(f"channel {channel}: taps {found.steps}, known {known.steps}, largest gap {gap:.1e} LSB")
    assert found.steps == known.steps
    assert gap < 1e-3

    # Compare with the solver's own peak search on the fine pulse
    fine = pulse(np.arange(60 * SAMPLES_PER_UI) / SAMPLES_PER_UI - lead, channel)
    own = solver.solve(fine, SAMPLES_PER_UI)
    report(f"channel {channel}: taps from the fine pulse {own.steps}")
    assert max(abs(a - b) for a, b in zip(own.steps, found.steps)) <= 1


# Inputs that must fail


def test_constant_bits_fail():
    bits = [1] * TRAINING_BITS
    samples = np.full(TRAINING_BITS, 0.3)
    with pytest.raises(estimate.EstimateError, match="rank 1 for 44 unknowns"):
        estimate.estimate(bits, samples, 2)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_samples_fail(bad):
    bits = prbs.prbs7(TRAINING_BITS)
    samples = waveform(OPEN, bits, 1.0, samples_per_ui=1)
    samples[100] = bad
    with pytest.raises(estimate.EstimateError, match="1 non-finite values"):
        estimate.estimate(bits, samples, 2)


@pytest.mark.parametrize("bits, message", [
    ([0, 1, 2, 1], "other than 0 and 1"),
    ([0.0, 1.0, 1.0], "other than 0 and 1"),
    ([], "not one row"),
    ([[0, 1], [1, 0]], "not one row"),
])
def test_bad_bits_fail(bits, message):
    with pytest.raises(estimate.EstimateError, match=message):
        estimate.estimate(bits, np.zeros(200), 2)


def test_bad_span_and_delay_fail():
    bits = prbs.prbs7(TRAINING_BITS)
    samples = np.zeros(TRAINING_BITS)
    with pytest.raises(estimate.EstimateError, match="postcursors -1"):
        estimate.estimate(bits, samples, 2, post=-1)
    with pytest.raises(estimate.EstimateError, match="delay 2.5"):
        estimate.estimate(bits, samples, 2.5)
    with pytest.raises(estimate.EstimateError, match="missing|not a list|shape"):
        estimate.estimate(bits, None, 2)
    for search in ((5, 0), (0, 2.5), 4, None):
        with pytest.raises(estimate.EstimateError, match="delay search"):
            estimate.align(bits, samples, search)
