"""Pulse response estimate"""

from dataclasses import dataclass

import numpy as np

from jurtex import solver

PRE = 2
POST = 40

# Samples needed for each unknown of the fit
SAMPLES_PER_UNKNOWN = 2

# Moves of the window onto the largest cursor before the alignment gives up
ALIGN_MOVES = 4


class EstimateError(Exception):
    pass


@dataclass
class Estimate:
    """Cursors h_k for k = -pre .. post in V, the DC offset in V and the fit's rms residual in V

    A sample is offset + sum_k h_k s_(n-k), where s_n is +1 for a one and -1
    for a zero, so a lone one among zeros stands 2 h_k above the all-zeros
    level. samples[n + delay] is the sample at the main cursor of bits[n].
    """

    cursors: np.ndarray
    pre: int
    post: int
    delay: int
    offset: float
    residual: float
    rows: int

    def cursor(self, k):
        return float(self.cursors[k + self.pre])

    def main(self):
        return self.cursor(0)


@dataclass
class Phase:
    """The chosen sample offset within a UI, its estimate, and the main cursor at each candidate"""

    offset: int
    estimate: Estimate
    main_cursors: dict


def symbols(bits):
    """Levels +1 for a one and -1 for a zero, as the lane sends them with the FFE off"""
    try:
        values = np.asarray(bits)
    except (TypeError, ValueError):
        raise EstimateError("the bits sent are not a list of 0 and 1") from None
    if values.ndim != 1 or values.size == 0:
        raise EstimateError(f"the bits sent have shape {values.shape}, not one row of bits")
    if values.dtype.kind not in "iub" or not np.isin(values, (0, 1)).all():
        raise EstimateError("the bits sent hold values other than 0 and 1")
    return 2.0 * values.astype(float) - 1.0


def check_samples(samples, name="far-end samples"):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise EstimateError(f"the {name} are not a list of numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise EstimateError(f"the {name} have shape {values.shape}, not one row of samples")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise EstimateError(f"the {name} hold {bad} non-finite values")
    return values


def check_span(pre, post):
    for name, value in (("precursors", pre), ("postcursors", post)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 0:
            raise EstimateError(f"{name} {value!r} is not a count")


def toeplitz(levels, delay, rows, pre, post):
    """Symbols s_(m - delay - k) for each sample m of rows and each cursor k = -pre .. post"""
    lags = np.arange(-pre, post + 1)
    return levels[rows[:, None] - delay - lags[None, :]]


def fit_rows(bit_count, sample_count, delay, pre, post):
    """Samples whose every cursor falls on a bit sent"""
    first = max(0, delay + post)
    last = min(sample_count - 1, bit_count - 1 + delay - pre)
    return np.arange(first, last + 1)


def estimate(bits, samples, delay, pre=PRE, post=POST):
    """Cursors, DC offset and rms residual by least squares on the symbols sent

    The differential far end of an SST driver has no offset in principle, but
    the fit keeps one: unequal p and n halves and the receiver's own offset
    would otherwise leak into every cursor through the PRBS's uneven sums
    (20 mV moves the cursors by 1.2 mV over 216 bits).
    """
    levels = symbols(bits)
    values = check_samples(samples)
    check_span(pre, post)
    if not isinstance(delay, (int, np.integer)) or isinstance(delay, bool):
        raise EstimateError(f"delay {delay!r} is not a whole number of UI")
    unknowns = pre + post + 2
    rows = fit_rows(levels.size, values.size, int(delay), pre, post)
    if rows.size < SAMPLES_PER_UNKNOWN * unknowns:
        raise EstimateError(f"{rows.size} samples cover every cursor from -{pre} to {post} at delay {delay}, "
                            f"fewer than the {SAMPLES_PER_UNKNOWN * unknowns} needed for {unknowns} unknowns")

    # Fit cursors and offset
    matrix = np.hstack([toeplitz(levels, int(delay), rows, pre, post), np.ones((rows.size, 1))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values[rows], rcond=None)
    if rank < unknowns:
        raise EstimateError(f"the symbols give rank {rank} for {unknowns} unknowns, so the bits do not "
                            "tell every cursor apart (a constant or periodic pattern)")

    # Take the residual per degree of freedom, an estimate of the noise at the sampler
    error = values[rows] - matrix @ solution
    residual = float(np.sqrt(np.sum(error ** 2) / (rows.size - unknowns)))
    return Estimate(solution[:-1], pre, post, int(delay), float(solution[-1]), residual, int(rows.size))


def correlation(levels, values, delay):
    """Mean of the sample times the symbol whose main cursor it would be, offset removed"""
    indices = np.arange(values.size) - delay
    inside = (indices >= 0) & (indices < levels.size)
    if not inside.any():
        return -np.inf
    centred = values - values.mean()
    return float(np.mean(centred[inside] * levels[indices[inside]]))


def align(bits, samples, search, pre=PRE, post=POST):
    """Estimate at the delay that puts the largest cursor at k = 0, searched over delays search[0] .. search[1]

    The largest correlation gives the first delay. PRBS7 over a hundred bits
    is not white, so where the first postcursor is nearly as large as the
    main one the correlation can land a UI off; the fit's own largest cursor
    then moves the window onto it.
    """
    levels = symbols(bits)
    values = check_samples(samples)
    try:
        first, last = search
    except (TypeError, ValueError):
        raise EstimateError(f"delay search {search!r} is not a first and a last delay") from None
    if not all(isinstance(value, (int, np.integer)) for value in search) or first > last:
        raise EstimateError(f"delay search {search!r} is not a first and a last delay in order")

    # Pick delay by correlation
    scores = [correlation(levels, values, delay) for delay in range(first, last + 1)]
    delay = first + int(np.argmax(scores))

    # Move window onto largest cursor
    for _ in range(ALIGN_MOVES):
        result = estimate(bits, values, delay, pre, post)
        move = int(np.argmax(result.cursors)) - pre
        if move == 0:
            return result
        delay += move
        if not first <= delay <= last:
            raise EstimateError(f"the largest cursor lies at delay {delay}, outside the search {first} to {last}")
    raise EstimateError(f"the largest cursor did not settle within {ALIGN_MOVES} moves of the window")


def pick_phase(waveform, samples_per_ui, bits, search, offsets=None, pre=PRE, post=POST):
    """Sample offset within a UI, among the caller's candidates, whose estimated main cursor is largest

    waveform[i] is the far end i / samples_per_ui UI after the record starts.
    Each candidate offset takes one sample per UI from it and finds its own
    delay, so offsets on either side of a UI boundary may differ by a UI.
    """
    values = check_samples(waveform, "far-end waveform")
    if not isinstance(samples_per_ui, (int, np.integer)) or isinstance(samples_per_ui, bool) or samples_per_ui < 1:
        raise EstimateError(f"samples per UI {samples_per_ui!r} is not a positive integer")
    candidates = list(range(samples_per_ui)) if offsets is None else list(offsets)
    if not candidates:
        raise EstimateError("no sampling offset to try")
    for offset in candidates:
        if not isinstance(offset, (int, np.integer)) or not 0 <= offset < samples_per_ui:
            raise EstimateError(f"sampling offset {offset!r} is not a sample within one UI of {samples_per_ui}")

    # Estimate at each offset
    estimates = {int(offset): align(bits, values[offset::samples_per_ui], search, pre, post) for offset in candidates}
    best = max(estimates, key=lambda offset: estimates[offset].main())
    return Phase(best, estimates[best], {offset: result.main() for offset, result in estimates.items()})


def solver_pulse(result):
    """The cursors as the solver's pulse, one sample per UI with the main cursor its largest sample"""
    if result.main() <= 0:
        raise EstimateError(f"the main cursor {result.main():.4g} V is not positive")
    if int(np.argmax(result.cursors)) != result.pre:
        largest = int(np.argmax(result.cursors)) - result.pre
        raise EstimateError(f"cursor {largest} is larger than the main cursor, so the solver would sample there")
    return result.cursors.copy(), 1


def taps(result):
    """Zero-forcing taps, scaled and quantised, from an estimate"""
    return solver.solve(*solver_pulse(result))
