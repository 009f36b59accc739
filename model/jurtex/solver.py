"""Zero-forcing tap solver"""

import math
from dataclasses import dataclass

import numpy as np

from jurtex import ffe

PRECURSORS = ffe.PRECURSORS
POSTCURSORS = ffe.TAP_COUNT - 1 - PRECURSORS
STEP = 1 << ffe.FRACTION_BITS

# Equalised cursors forced to the unit pulse, as many as there are taps
FORCED = (-PRECURSORS, POSTCURSORS)

# Golden-section steps, each narrowing the peak's interval to 0.618 of itself
PEAK_ITERATIONS = 40

# Cursors read on either side of the main cursor
SPAN_UI = 32

# Model pulse: a quiet lead, then the one-UI pulse, then its span at the far end
PULSE_LEAD_UI = 4
PULSE_SPAN_UI = 160


@dataclass
class Solution:
    """Taps c-1 .. c6 scaled to a sum of magnitudes of 1, their register steps, and the sampling

    peak is the main cursor's position in samples of the pulse; cursors[k + span]
    holds h_k, the pulse sampled k UI from it; equalised holds the same for the
    pulse through the unquantised taps.
    """

    taps: np.ndarray
    steps: list
    peak: float
    cursors: np.ndarray
    span: int
    equalised: np.ndarray

    def cursor(self, k):
        return float(self.cursors[k + self.span])


def check_pulse(pulse, samples_per_ui):
    """The pulse as finite floats with a positive peak, or a ValueError naming the fault"""
    if pulse is None:
        raise ValueError("the pulse response is missing")
    if not isinstance(samples_per_ui, (int, np.integer)) or isinstance(samples_per_ui, bool) or samples_per_ui < 1:
        raise ValueError(f"samples per UI {samples_per_ui!r} is not a positive integer")
    try:
        values = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the pulse response is not a list of numbers") from None
    if values.ndim != 1:
        raise ValueError(f"the pulse response has shape {values.shape}, not one row of samples")
    if values.size == 0:
        raise ValueError("the pulse response is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the pulse response holds {np.count_nonzero(~np.isfinite(values))} non-finite samples")
    if values.max() <= 0:
        raise ValueError("the pulse response has no positive peak")
    return values


def peak_position(pulse, samples_per_ui):
    """Sample position of the pulse's peak, between samples where the pulse is oversampled

    With one sample per UI every sample is a cursor, so the largest one is the
    main cursor. Otherwise a golden-section search finds the largest value of
    the interpolated pulse within a sample of its largest sample.
    """
    index = int(np.argmax(pulse))
    if samples_per_ui == 1:
        return float(index)
    low, high = index - 1.0, index + 1.0
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(PEAK_ITERATIONS):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if sample(pulse, left) < sample(pulse, right):
            low = left
        else:
            high = right
    return 0.5 * (low + high)


def sample(pulse, position):
    """Pulse at a fractional sample position, by the cubic through the four nearest samples

    Samples beyond the record count as zero.
    """
    base = math.floor(position)
    fraction = position - base
    if fraction == 0:
        return float(pulse[base]) if 0 <= base < pulse.size else 0.0
    nodes = np.arange(base - 1, base + 3)
    values = np.array([pulse[node] if 0 <= node < pulse.size else 0.0 for node in nodes])
    x = fraction + 1.0
    weights = [-(x - 1) * (x - 2) * (x - 3) / 6, x * (x - 2) * (x - 3) / 2,
               -x * (x - 1) * (x - 3) / 2, x * (x - 1) * (x - 2) / 6]
    return float(np.dot(weights, values))


def cursors(pulse, samples_per_ui, peak, span):
    """h_k for k = -span .. span, the pulse sampled k UI from its peak"""
    return np.array([sample(pulse, peak + k * samples_per_ui) for k in range(-span, span + 1)])


def zero_forcing(h, span, forced=FORCED):
    """Taps c_j, j = -1 .. 6, whose equalised pulse y_n = sum_j c_j h_(n-j) is 1 at n = 0 and 0 elsewhere in forced

    With as many forced cursors as taps the Toeplitz system is solved exactly,
    with more it is solved in the least-squares sense.
    """
    first, last = forced
    rows = np.arange(first, last + 1)
    columns = np.arange(-PRECURSORS, POSTCURSORS + 1)
    if rows.size < columns.size:
        raise ValueError(f"forced cursors {first} to {last} are fewer than the {columns.size} taps")
    lags = rows[:, None] - columns[None, :]
    if np.abs(lags).max() > span:
        raise ValueError(f"forced cursors {first} to {last} need cursors beyond +-{span} UI")
    toeplitz = h[lags + span]
    unit = (rows == 0).astype(float)
    taps, _, rank, _ = np.linalg.lstsq(toeplitz, unit, rcond=None)
    if rank < columns.size:
        raise ValueError("the cursors give a singular zero-forcing system")
    return taps


def equalise(h, span, taps):
    """y_n for n = -span .. span, the cursors through the taps, with cursors beyond the span as zero"""
    y = np.zeros(h.size)
    for j, tap in zip(range(-PRECURSORS, POSTCURSORS + 1), taps):
        for n in range(-span, span + 1):
            if abs(n - j) <= span:
                y[n + span] += tap * h[n - j + span]
    return y


def scale(taps):
    """Taps over their sum of magnitudes, so the FFE's sum never passes full swing"""
    return np.asarray(taps, dtype=float) / np.abs(taps).sum()


def quantise(taps):
    """Register steps of scaled taps, rounded, with no tap past 511/512 and a sum of magnitudes of at most 512

    Where rounding pushes the sum past 512, the taps rounded furthest away from
    zero step back one at a time.
    """
    exact = np.asarray(taps, dtype=float) * STEP
    steps = ffe.quantise(np.clip(exact, ffe.TAP_MIN, ffe.TAP_MAX) / STEP)
    while sum(abs(step) for step in steps) > STEP:
        excess = [abs(step) - abs(value) if step else -math.inf for step, value in zip(steps, exact)]
        worst = int(np.argmax(excess))
        steps[worst] -= int(math.copysign(1, steps[worst]))
    return steps


def solve(pulse, samples_per_ui=1, forced=FORCED):
    """Zero-forcing taps from a pulse response

    The cursors are read once per UI at the pulse's peak, the phase of the
    largest main cursor. The taps force the equalised pulse to 1 at n = 0 and
    to 0 at the other forced cursors, are scaled to a sum of magnitudes of 1,
    and are rounded to register steps of 1/512.
    """
    values = check_pulse(pulse, samples_per_ui)
    peak = peak_position(values, samples_per_ui)
    h = cursors(values, samples_per_ui, peak, SPAN_UI)
    if h[SPAN_UI] <= 0:
        raise ValueError("the main cursor is not positive")

    # Solve, scale and quantise
    taps = scale(zero_forcing(h, SPAN_UI, forced))
    return Solution(taps, quantise(taps), peak, h, SPAN_UI, equalise(h, SPAN_UI, taps))


def model_pulse(model, pu_code, pd_code):
    """Far-end pulse of one full-swing symbol among zero symbols, at every phase of the model's rate

    The pulse is averaged over the four slot positions, since each carries its
    own timing error, and divided by the symbol's differential source swing.
    Returns the pulse and its samples per UI.
    """
    length = PULSE_LEAD_UI + PULSE_SPAN_UI + 4
    quiet = np.zeros(length, dtype=int)
    baseline = model.far_end(*model.levels(quiet, pu_code, pd_code), symbols=quiet)
    swing = np.ptp(model.levels(np.array([0, ffe.CODE_MAX]), pu_code, pd_code)[0])
    pulses = []
    for position in range(4):
        symbols = quiet.copy()
        symbols[PULSE_LEAD_UI + position] = ffe.CODE_MAX
        far = model.far_end(*model.levels(symbols, pu_code, pd_code), symbols=symbols) - baseline
        pulses.append(far[position:position + PULSE_LEAD_UI + PULSE_SPAN_UI])
    return np.mean(pulses, axis=0).ravel() / swing, model.phases


def describe(solution):
    """One progress line of taps, steps and equalised residue"""
    steps = " ".join(f"{step:+d}" for step in solution.steps)
    residue = np.abs(np.delete(solution.equalised, solution.span)).sum() / solution.equalised[solution.span]
    return (f"taps c-1..c6 {steps} (/512), main cursor {solution.cursor(0):.4f}, "
            f"pre {solution.cursor(-1):+.4f}, first post {solution.cursor(1):+.4f}, "
            f"residual ISI within +-{solution.span} UI {residue:.3f} of the main cursor")
