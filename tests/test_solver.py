"""Zero-forcing tap solver tests"""

import numpy as np
import pytest

from jurtex import blocks, farend, ffe, prbs, rates, slots, solver, symstream

PRE = 0.2
POST = 0.5
SPAN = 40


def report(text):
    print(text, flush=True)


def one_pole_cursors(pre, post, span=SPAN):
    """h_k of an anti-causal pole pre and a causal pole post in cascade, k = -span .. span

    Its inverse is -pre z + (1 + pre post) - post / z, three taps, so zero forcing is exact.
    """
    k = np.arange(-span, span + 1)
    return np.where(k >= 0, post ** np.abs(k), pre ** np.abs(k)) / (1 - pre * post)


def exact_taps(pre, post):
    return np.array([-pre, 1 + pre * post, -post, 0, 0, 0, 0, 0]) / ((1 + pre) * (1 + post))


def oversampled(pre, post, samples_per_ui, offset):
    """The cursors joined by cos^2 bumps one UI wide, sampled offset samples after the peak's grid

    Each bump is zero at every other cursor and flat at its own, and the main
    cursor outweighs its neighbours, so the peak stays exactly on the main cursor.
    Returns the samples and the peak's sample position.
    """
    k = np.arange(-SPAN, SPAN + 1)
    t = (np.arange(-SPAN * samples_per_ui, SPAN * samples_per_ui + 1) + offset) / samples_per_ui
    distance = t[:, None] - k[None, :]
    bumps = np.where(np.abs(distance) < 1, np.cos(np.pi * distance / 2) ** 2, 0.0)
    return bumps @ one_pole_cursors(pre, post), SPAN * samples_per_ui - offset


# Known answers


def test_one_pole_channel_gives_its_inverse():
    solution = solver.solve(one_pole_cursors(PRE, POST), 1)
    report(solver.describe(solution))
    assert solution.peak == SPAN
    assert np.allclose(solution.taps, exact_taps(PRE, POST), atol=1e-9)
    assert solution.steps == [-57, 313, -142, 0, 0, 0, 0, 0]
    assert solution.equalised[solution.span] == pytest.approx(1 / ((1 + PRE) * (1 + POST)))
    assert np.allclose(np.delete(solution.equalised, solution.span), 0.0, atol=1e-9)


def test_pre_and_post_cursors_keep_their_places():
    # The same poles the other way round swap the outer taps
    solution = solver.solve(one_pole_cursors(POST, PRE), 1)
    report(solver.describe(solution))
    assert np.allclose(solution.taps, exact_taps(POST, PRE), atol=1e-9)
    assert solution.steps == [-142, 313, -57, 0, 0, 0, 0, 0]


def test_clean_pulse_keeps_the_main_tap_in_range():
    pulse = np.zeros(2 * SPAN + 1)
    pulse[SPAN] = 0.4
    solution = solver.solve(pulse, 1)
    assert np.allclose(solution.taps, [0, 1, 0, 0, 0, 0, 0, 0])
    assert solution.steps == [0, 511, 0, 0, 0, 0, 0, 0]


def test_forced_cursors_are_zero_where_zero_forcing_is_not_exact():
    # A three-cursor channel has an infinite inverse, so cursors beyond the forced ones remain
    h = np.zeros(2 * SPAN + 1)
    h[SPAN - 1:SPAN + 2] = (0.15, 1.0, 0.4)
    solution = solver.solve(h, 1)
    y = solution.equalised / solution.equalised[solution.span]
    forced = y[solution.span - 1:solution.span + 7]
    report(f"taps {solution.taps.round(4).tolist()}, "
           f"y -2 .. 8 {y[solution.span - 2:solution.span + 9].round(5).tolist()}")
    assert np.allclose(np.delete(forced, 1), 0.0, atol=1e-12)
    assert abs(y[solution.span + 7]) > 1e-4
    assert np.abs(solution.taps).sum() == pytest.approx(1.0)
    assert solution.taps[0] < 0 and solution.taps[2] < 0 and solution.taps[1] > 0


def test_least_squares_over_more_cursors():
    h = np.zeros(2 * SPAN + 1)
    h[SPAN - 1:SPAN + 2] = (0.15, 1.0, 0.4)
    window = (-3, 12)
    n = np.arange(window[0], window[1] + 1)
    errors = []
    for forced in (solver.FORCED, window):
        y = solver.equalise(h, SPAN, solver.zero_forcing(h, SPAN, forced))
        errors.append(((y[n + SPAN] - (n == 0)) ** 2).sum())
    report(f"squared error over -3 .. 12: square {errors[0]:.3e}, least squares {errors[1]:.3e}")
    assert errors[1] < errors[0]
    with pytest.raises(ValueError, match="fewer than"):
        solver.solve(h, 1, forced=(-1, 3))


# Sampling phase


@pytest.mark.parametrize("offset", [0.5, 0.37, -0.3])
def test_peak_off_the_sampling_grid(offset):
    pulse, peak = oversampled(PRE, POST, 8, offset)
    solution = solver.solve(pulse, 8)
    error = np.abs(solution.taps - exact_taps(PRE, POST)).max()
    report(f"offset {offset} samples: peak found {solution.peak - peak:+.3f} samples away, tap error {error:.2e}")
    assert abs(solution.peak - peak) < 0.1
    assert error < 1.5e-3
    assert solution.steps == [-57, 313, -142, 0, 0, 0, 0, 0]


def test_grid_sample_nearest_the_peak_misses():
    # Reading the cursors at the largest sample instead is off by more than the tolerance above
    pulse, _ = oversampled(PRE, POST, 8, 0.5)
    h = solver.cursors(pulse, 8, float(np.argmax(pulse)), solver.SPAN_UI)
    taps = solver.scale(solver.zero_forcing(h, solver.SPAN_UI))
    assert np.abs(taps - exact_taps(PRE, POST)).max() > 3e-3


def test_interpolation_passes_through_the_samples():
    pulse = np.array([0.0, 1.0, 8.0, 27.0, 64.0, 125.0])
    assert solver.sample(pulse, 3) == 27.0
    assert solver.sample(pulse, 2.5) == pytest.approx(2.5 ** 3)
    assert solver.sample(pulse, 9.5) == 0.0


# Quantisation


def test_rounding_keeps_the_sum_of_magnitudes():
    # Each of these rounds away from zero, so the sum would reach 513
    taps = np.array([-100.7, 300.6, -110.7, 0, 0, 0, 0, 0]) / 512
    assert sum(abs(step) for step in ffe.quantise(taps)) == 513
    assert solver.quantise(taps) == [-101, 300, -111, 0, 0, 0, 0, 0]
    assert solver.quantise(taps[::-1]) == [0, 0, 0, 0, 0, -111, 300, -101]


def test_rounding_steps_back_the_tap_rounded_furthest():
    taps = np.array([-100.55, 300.85, -110.6, 0, 0, 0, 0, 0]) / 512
    assert solver.quantise(taps) == [-100, 301, -111, 0, 0, 0, 0, 0]
    assert solver.quantise(taps[[2, 1, 0, 3, 4, 5, 6, 7]]) == [-111, 301, -100, 0, 0, 0, 0, 0]


def test_scaled_taps_sum_to_one():
    assert np.allclose(solver.scale([-1.0, 4.0, -3.0]), [-0.125, 0.5, -0.375])


# Inputs that must fail


@pytest.mark.parametrize("pulse, message", [
    (None, "missing"),
    ([], "empty"),
    ([0.1, float("nan"), 0.2], "non-finite"),
    ([0.1, float("inf")], "non-finite"),
    ([[0.1, 0.2], [0.3, 0.4]], "shape"),
    (["a", "b"], "not a list of numbers"),
    ([0.0, -0.2, -0.1], "no positive peak"),
])
def test_bad_pulse_fails(pulse, message):
    with pytest.raises(ValueError, match=message):
        solver.solve(pulse, 1)


@pytest.mark.parametrize("samples_per_ui", [0, 1.5, None, True])
def test_bad_samples_per_ui_fails(samples_per_ui):
    with pytest.raises(ValueError, match="samples per UI"):
        solver.solve([0.1, 1.0, 0.2], samples_per_ui)


# Pulse from the far-end model


def lossless_model(rate=rates.RATE_2G, receiver_farad=1e-18, sigma=20e-12):
    """Far-end model of a lossless channel into the receiver, with Gaussian source edges"""
    freqs = blocks.model_freqs(rate)
    one = np.ones(freqs.size, dtype=complex)
    ports = blocks.ChannelPorts(freqs, np.array([[one, 0 * one], [0 * one, one]]))
    side = np.full((2, 2, 16), 50.0)
    legs = blocks.LegTable(side, side.copy())
    timing = slots.StreamTiming(rate.name, rate.ui, np.zeros((4, 4, 2)), np.zeros((4, 7, 2)), np.zeros(4), np.zeros(4))
    parts = blocks.Blocks("tt", 1.8, 27.0, legs, blocks.ReplicaTable.from_driver(legs), None,
                          timing, 0.0, "none", ports, rate=rate)
    network = farend.Network(ports, pad_farad=1e-18, receiver_farad=receiver_farad)
    spectrum = np.exp(-0.5 * (2 * np.pi * freqs * sigma) ** 2).astype(complex)
    return farend.Model(parts, network, farend.Edges(freqs, spectrum, spectrum.copy(), 1.0, 0.0, 0.0))


def test_model_pulse_of_a_lossless_channel():
    model = lossless_model()

    # Half the source swing reaches the far end, in one UI
    pulse, samples_per_ui = solver.model_pulse(model, 7, 7)
    solution = solver.solve(pulse, samples_per_ui)
    report(solver.describe(solution))
    assert samples_per_ui == model.phases
    assert solution.cursor(0) == pytest.approx(0.5, abs=2e-3)
    assert abs(solution.cursor(-1)) < 2e-3 and abs(solution.cursor(1)) < 2e-3
    assert solution.steps[1] == 511 and sum(abs(step) for step in solution.steps) <= 512


@pytest.mark.parametrize("rate", [rates.RATE_2G, rates.RATE_3G], ids=["2g", "3g"])
def test_model_pulse_of_a_one_pole_channel_at_each_rate(rate):
    # An 8 pF receiver against 50 ohm source and load is one pole of 200 ps, half the swing at DC
    tau = 25.0 * 8e-12
    model = lossless_model(rate, receiver_farad=8e-12, sigma=4e-12)
    pulse, samples_per_ui = solver.model_pulse(model, 7, 7)
    solution = solver.solve(pulse, samples_per_ui)
    report(f"{rate.name}: {solver.describe(solution)}")

    # The pulse peaks at its UI's end and decays by exp(-UI / tau) a UI after it
    main = 0.5 * (1 - np.exp(-rate.ui / tau))
    assert samples_per_ui == blocks.STEPS_PER_UI
    assert 0.98 * main < solution.cursor(0) < 1.005 * main
    assert solution.cursor(1) / solution.cursor(0) == pytest.approx(np.exp(-rate.ui / tau), rel=0.05)
    assert abs(solution.cursor(-1)) < 0.01 * main


# Solver taps in the logic


def test_logic_takes_solver_taps(tmp_path):
    # Unequal taps of both signs, each in its own register, unlike the reset values
    steps = solver.solve(one_pole_cursors(PRE, POST), 1).steps
    steps[3:] = [9, -4, 3, -2, 1]
    image = symstream.build(tmp_path)
    report(f"symstream: 8-tap stream with taps {steps}")
    found = symstream.run(image, "8tap", 24, taps=steps)
    start = symstream.first_word(symstream.run(image, "off", 24))
    bits = prbs.prbs7(17 * prbs.WORD_BITS)
    assert found.words[start - 1:start + 16] == symstream.reference_words(bits, "8tap", 17, steps)
    assert found.words[start - 1:start + 16] != symstream.reference_words(bits, "8tap", 17)
    with pytest.raises(symstream.StreamError, match="8 taps"):
        symstream.run(image, "8tap", 4, taps=steps[:7])
