"""Far-end waveform of the model"""

from dataclasses import dataclass

import numpy as np

from jurtex import blocks, ffe, measure

STEPS = blocks.STEPS_PER_UI
LEGS = blocks.LEGS
CODE_MAX = ffe.CODE_MAX
STREAMS = ffe.STREAMS

# Random noise and jitter, assumed rather than simulated, since ngspice's devices are silent in a transient
NOISE_VOLT_RMS = 2.0e-3
JITTER_SECOND_RMS = 2.0e-12


def assumptions():
    """The noise and jitter that every result resting on them must print"""
    return (f"assumed random noise {NOISE_VOLT_RMS * 1e3:g} mV rms differential at the far-end sampler, "
            f"white and Gaussian, independent from bit to bit; assumed random jitter "
            f"{JITTER_SECOND_RMS * 1e12:g} ps rms on every edge, Gaussian, independent from edge to edge")


class ModelError(Exception):
    pass


# Network of source, pads, channel and receiver


@dataclass
class Network:
    """One side of the lane: a Thevenin source, its pad, one line of the channel and the receiver"""

    ports: blocks.ChannelPorts
    pad_farad: float = blocks.PAD_FARAD
    receiver_ohm: float = blocks.RECEIVER_OHM
    receiver_farad: float = blocks.RECEIVER_FARAD

    @property
    def freqs(self):
        return self.ports.freqs

    def receiver(self):
        return 1.0 / (1.0 / self.receiver_ohm + 2j * np.pi * self.freqs * self.receiver_farad)

    def near_impedance(self):
        """Pad capacitance beside the channel's input impedance with the receiver at its far end"""
        (a, b), (c, d) = self.ports.abcd
        load = self.receiver()
        line = (a * load + b) / (c * load + d)
        return 1.0 / (2j * np.pi * self.freqs * self.pad_farad + 1.0 / line)

    def pad_transfer(self, source_ohm):
        """Pad voltage over source voltage"""
        near = self.near_impedance()
        return near / (near + source_ohm)

    def far_transfer(self, source_ohm):
        """Far-end voltage over source voltage"""
        (a, b), _ = self.ports.abcd
        load = self.receiver()
        return self.pad_transfer(source_ohm) * load / (a * load + b)


def integrate(samples):
    """Running sum by trapezoids, so sample k holds the integral up to its own time"""
    return np.cumsum(samples) - 0.5 * samples


def grid_times(freqs):
    count = 2 * (freqs.size - 1)
    return np.arange(count) / (count * (freqs[1] - freqs[0]))


# Source levels of the SST driver


def side_levels(symbols, pull_up_ohm, pull_down_ohm, vdd):
    """Thevenin voltage and resistance of txp and txn for each symbol

    pull_up_ohm and pull_down_ohm are one whole side's resistance (15 legs) at the
    applied codes; symbol s turns s unit legs of txp up and the rest down, and txn
    the other way round.
    """
    symbols = np.asarray(symbols)
    if np.any((symbols < 0) | (symbols > CODE_MAX)):
        raise ModelError("a symbol is outside 0..15")
    up = 1.0 / (LEGS * np.asarray(pull_up_ohm, dtype=float))
    down = 1.0 / (LEGS * np.asarray(pull_down_ohm, dtype=float))
    levels = []
    for count in (symbols, CODE_MAX - symbols):
        total = count * up + (LEGS - count) * down
        levels.append((vdd * count * up / total, 1.0 / total))
    return levels


def differential_levels(symbols, pull_up_ohm, pull_down_ohm, vdd):
    """Differential Thevenin voltage and the mean side resistance for each symbol"""
    (vp, rp), (vn, rn) = side_levels(symbols, pull_up_ohm, pull_down_ohm, vdd)
    return vp - vn, (rp + rn) / 2


# Driver edges from the edge bench


LOW_PASS = (20e9, 40e9)
EDGE_WINDOW = (-0.5e-9, 1.5e-9)


@dataclass
class Edges:
    """Source slope of a rising and a falling edge, each of unit area, on the model's time grid

    Each slope is placed so that the pad of a full-swing transition crosses its
    middle at t = 0. swing_ratio is the edge bench's source swing over the leg
    tables' one.
    """

    freqs: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    swing_ratio: float
    pad_rise_2080: float
    pad_fall_2080: float

    def spectrum(self, rising):
        return self.rise if rising else self.fall


def low_pass(freqs):
    """Hann taper between the low-pass band's ends"""
    low, high = LOW_PASS
    share = np.clip((np.asarray(freqs) - low) / (high - low), 0.0, 1.0)
    return 0.5 * (1 + np.cos(np.pi * share))


def source_edges(record, network, legs, temp, vdd):
    """Deconvolve the pad transfer from the edge bench's pad slope to get the source's edges"""
    pull_up = legs.ohms("pu", record.pu_code, temp, vdd)
    pull_down = legs.ohms("pd", record.pd_code, temp, vdd)
    levels, ohms = differential_levels(np.array([0, CODE_MAX]), pull_up, pull_down, vdd)
    transfer = network.pad_transfer(float(ohms.mean()))
    freqs = network.freqs
    times = grid_times(freqs)
    step = times[1] - times[0]
    if record.times[-1] > times[-1] / 2:
        raise ModelError("the edge record is longer than half the model's time span")

    # Differentiate the pad on the model grid, fading out over the record's last half nanosecond
    pad = np.interp(times, record.times, record.pad)
    slope = np.gradient(pad, step)
    fade = np.clip((record.times[-1] - times) / 0.5e-9, 0.0, 1.0)
    slope *= fade

    # Divide out the pad transfer within the low-pass band
    source = np.fft.irfft(np.fft.rfft(slope) / transfer * low_pass(freqs), times.size)

    # Cut each transition's slope out and average by direction
    bits = np.concatenate(([0], record.bits))
    changes = np.nonzero(np.diff(bits))[0]
    swing = levels[1] - levels[0]
    found = {True: [], False: []}
    areas = []
    for change in changes:
        rising = bool(bits[change + 1])
        moment = record.start + change * record.ui
        window = (times >= moment + EDGE_WINDOW[0]) & (times < moment + EDGE_WINDOW[1])
        pulse = np.where(window, source, 0.0)
        area = pulse.sum() * step
        areas.append(abs(area) / swing)
        found[rising].append(np.roll(pulse / area, -int(round(moment / step))))
    if not found[True] or not found[False]:
        raise ModelError("the edge record needs a rising and a falling transition")

    # Centre each direction on its pad crossing
    spectra = {}
    for rising, pulses in found.items():
        spectrum = np.fft.rfft(np.mean(pulses, axis=0)) * step
        response = integrate(np.fft.irfft(spectrum * transfer, times.size))
        final = response[int(round(2e-9 / step))]
        middle = _first_time(times, response / final, 0.5)
        spectra[rising] = spectrum * np.exp(2j * np.pi * freqs * middle)
    return Edges(freqs, spectra[True], spectra[False], float(np.mean(areas)), *edge_times(record))


def edge_times(record):
    """20 to 80 % times of the edge bench's second pad rise and fall, the first ones starting from rest"""
    bits = np.concatenate(([0], record.bits))
    changes = np.nonzero(np.diff(bits))[0]
    found = []
    for want in (1, 0):
        index = changes[bits[changes + 1] == want][1]
        moment = record.start + index * record.ui
        window = (record.times > moment - record.ui) & (record.times < moment + 3 * record.ui)
        t, v = record.times[window], record.pad[window]
        before, after = v[0], v[-1]
        if want == 0:
            v, before, after = -v, -before, -after
        low = before + 0.2 * (after - before)
        high = before + 0.8 * (after - before)
        found.append(_first_time(t, v, high) - _first_time(t, v, low))
    return found


def _first_time(t, v, level):
    index = int(np.argmax(v >= level))
    if index == 0:
        raise ModelError(f"a step never crosses {level:.3g} after its start")
    return t[index - 1] + (level - v[index - 1]) / (v[index] - v[index - 1]) * (t[index] - t[index - 1])


# Far-end model


BLEND_OHMS = (42.0, 50.0, 58.0)
KERNEL_UI = 400
EARLY_UI = 2
LEAD = 2e-9


def blend_weights(ohms):
    """Quadratic Lagrange weights of each source resistance on the blend points"""
    ohms = np.asarray(ohms, dtype=float)
    weights = []
    for i, point in enumerate(BLEND_OHMS):
        weight = np.ones_like(ohms)
        for j, other in enumerate(BLEND_OHMS):
            if j != i:
                weight = weight * (ohms - other) / (point - other)
        weights.append(weight)
    return weights


# Kernels are cached by their delay on this grid, so that offsets a fraction of it apart share one
DELAY_QUANTUM = 0.25e-12


@dataclass
class Kernel:
    """Far-end step response of one edge direction and delay, sampled once per UI at each phase

    step[j, k] is the response at j - EARLY_UI UI plus phase k after its bit starts,
    less the final value from the bit's start on; slope holds the time derivative.
    final is the DC gain.
    """

    step: np.ndarray
    slope: np.ndarray
    final: float


def stream_shares(changes, codes, previous_code):
    """Each symbol's level change split over the streams, [n, k], and what no code change carries

    Stream k drives 2**k legs, so its share of a change from code a to b is
    change 2**k (b_k - a_k) / (b - a); the shares sum to the change. A level that
    moves while the code holds, as the supply or the impedance codes move, is
    returned apart as the rest.
    """
    changes = np.asarray(changes, dtype=float)
    codes = np.asarray(codes)
    if codes.shape != changes.shape or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError(f"{codes.size} integer codes needed for {changes.size} level changes")
    if np.any((codes < 0) | (codes > CODE_MAX)) or not 0 <= previous_code <= CODE_MAX:
        raise ModelError(f"a code is outside 0..{CODE_MAX}")
    before = np.concatenate(([previous_code], codes[:-1]))
    weights = (1 << np.arange(STREAMS)) * (((codes[:, None] >> np.arange(STREAMS)) & 1)
                                           - ((before[:, None] >> np.arange(STREAMS)) & 1))
    moved = codes != before
    shares = np.zeros((changes.size, STREAMS))
    shares[moved] = changes[moved, None] * weights[moved] / (codes - before)[moved, None]
    return shares, np.where(moved, 0.0, changes)


class Model:
    """The lane's far end at the parts' rate: symbols, DAC levels, edges and stream timing, channel"""

    def __init__(self, parts, network, edges):
        self.parts = parts
        self.network = network
        self.edges = edges
        self.ui = parts.rate.ui
        self.freqs = network.freqs
        self.times = grid_times(self.freqs)
        self.step = self.times[1] - self.times[0]
        self.phases = int(round(self.ui / self.step))

        # Check the grid against the rate, since a channel measured at another rate fits no whole UI
        if self.phases != STEPS or abs(self.phases * self.step - self.ui) > 1e-6 * self.ui:
            raise ModelError(f"the channel's grid steps {self.step * 1e12:.3f} ps, not 1/{STEPS} of the "
                             f"{self.ui * 1e12:.1f} ps UI at {parts.rate.bit_rate / 1e9:g} Gb/s")
        if edges.freqs.size != self.freqs.size or not np.allclose(edges.freqs, self.freqs):
            raise ModelError("the source edges lie on another grid than the channel's")
        if parts.slots.rate != parts.rate.name:
            raise ModelError(f"the stream timing is of {parts.slots.rate}, the parts of {parts.rate.name}")
        self._kernels = {}

    @classmethod
    def from_blocks(cls, parts):
        network = Network(parts.channel)
        edges = source_edges(parts.edges, network, parts.legs, parts.temp, parts.vdd)
        return cls(parts, network, edges)

    def summary(self):
        return [f"model: source edges from the edge bench, swing {self.edges.swing_ratio:.3f} of the leg tables', "
                f"pad 20-80 % {self.edges.pad_rise_2080 * 1e12:.1f} ps rising, "
                f"{self.edges.pad_fall_2080 * 1e12:.1f} ps falling"]

    def kernel(self, source_ohm, phases, rising, delay):
        """Step response through the network at one source resistance, edge direction and delay

        The delay is rounded to DELAY_QUANTUM, and each rounded delay is computed once.
        """
        phases = tuple(range(self.phases)) if phases is None else tuple(phases)
        quanta = int(round(delay / DELAY_QUANTUM))
        key = (round(float(source_ohm), 9), phases, bool(rising), quanta)
        if key in self._kernels:
            return self._kernels[key]
        transfer = self.network.far_transfer(source_ohm)
        final = float(transfer[0].real)
        bits = np.arange(-EARLY_UI, KERNEL_UI)[:, None]
        offsets = np.asarray(phases)[None, :] + self.phases * bits
        lead = int(round(LEAD / self.step))
        if offsets.max() + lead >= self.times.size or offsets.min() + lead < 0:
            raise ModelError("the kernel does not fit the model's time span")
        shift = quanta * DELAY_QUANTUM + LEAD
        spectrum = transfer * self.edges.spectrum(rising) * np.exp(-2j * np.pi * self.freqs * shift)
        slope = np.fft.irfft(spectrum, self.times.size) / self.step
        step = integrate(slope) * self.step
        kernel = Kernel(step[offsets + lead] - final * (bits >= 0), slope[offsets + lead], final)
        self._kernels[key] = kernel
        return kernel

    def levels(self, symbols, pu_code, pd_code, temp=None, vdd=None):
        """Differential source level and source resistance of each symbol"""
        temp = self.parts.temp if temp is None else temp
        vdd = self.parts.vdd if vdd is None else vdd
        pull_up = self.parts.legs.ohms("pu", pu_code, temp, vdd)
        pull_down = self.parts.legs.ohms("pd", pd_code, temp, vdd)
        return differential_levels(symbols, pull_up, pull_down, vdd)

    def edges_of(self, changes, symbols=None):
        """Each change as edges, shares[n, m] of it at delays[n, m] after bit n's start

        With the symbols, each change splits over the streams whose bits change,
        each at its stream's offset for the symbols sent; a level that moves while
        the code holds stays on the grid. Without them, a change takes the legs'
        mean of the streams' position terms for its position and direction, as a
        full-swing change after a one-bit run has.
        """
        timing = self.parts.slots
        if symbols is None:
            weights = (1 << np.arange(STREAMS)) / CODE_MAX
            table = np.tensordot(weights, timing.position, axes=1)
            column = np.where(changes > 0, 0, 1)
            return changes[:, None], table[np.arange(changes.size) % 4, column][:, None]
        symbols = np.asarray(symbols)
        if symbols.shape != changes.shape:
            raise ModelError(f"{symbols.size} symbols for {changes.size} levels")
        shares, rest = stream_shares(changes, symbols, int(symbols[0]))
        delays = timing.offsets(symbols, previous_code=int(symbols[0]))
        return np.column_stack((shares, rest)), np.column_stack((delays, np.zeros(changes.size)))

    def far_end(self, levels, ohms, phases=None, jitter=None, symbols=None):
        """Far-end samples far[n, k] at n UI plus phase k after bit 0's start

        levels and ohms hold each bit's differential source level and source
        resistance; the line sits at level 0 before bit 0. symbols, if given, are
        the codes behind the levels, and each change then splits over its streams
        as edges_of gives. jitter, if given, holds each bit's edge time error, and
        the result then carries it to first order.
        """
        levels = np.asarray(levels, dtype=float)
        ohms = np.broadcast_to(np.asarray(ohms, dtype=float), levels.shape)
        if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
            raise ModelError("far_end needs a finite level for each of at least two bits")
        changes = np.diff(np.concatenate(([levels[0]], levels)))
        shares, delays = self.edges_of(changes, symbols)
        classes = edge_classes(shares, delays)
        moved = None if jitter is None else shares * np.asarray(jitter, dtype=float)[:, None]
        result = None
        for ohm, weight in zip(BLEND_OHMS, blend_weights(ohms)):
            kernels = [self.kernel(ohm, phases, rising, delay) for rising, delay, _ in classes]
            columns = [class_sum(shares, chosen) for _, _, chosen in classes]
            total = kernels[0].final * levels[:, None] + self._convolve(columns, [k.step for k in kernels])
            if jitter is not None:
                columns = [class_sum(moved, chosen) for _, _, chosen in classes]
                total -= self._convolve(columns, [k.slope for k in kernels])
            part = weight[:, None] * total
            result = part if result is None else result + part
        return result

    def jitter_variance(self, levels, ohms, sigma, phases, symbols=None):
        """Variance of each sample from independent edge jitter of rms sigma, to first order

        A symbol's streams jitter together, so each change counts once, on the
        kernel of its largest share.
        """
        levels = np.asarray(levels, dtype=float)
        changes = np.diff(np.concatenate(([levels[0]], levels)))
        shares, delays = self.edges_of(changes, symbols)
        largest = np.argmax(np.abs(shares), axis=1)
        rows = np.arange(changes.size)
        whole = np.zeros_like(shares)
        whole[rows, largest] = changes
        spread = np.zeros_like(shares)
        spread[rows, largest] = changes ** 2
        classes = edge_classes(whole, delays)
        kernels = [self.kernel(float(np.mean(ohms)), phases, rising, delay) for rising, delay, _ in classes]
        columns = [class_sum(spread, chosen) for _, _, chosen in classes]
        return sigma ** 2 * self._convolve(columns, [kernel.slope ** 2 for kernel in kernels])

    @staticmethod
    def _convolve(columns, kernels):
        """Sum over classes of each class's column convolved with its kernel, for each phase"""
        count = columns[0].size
        length, phases = kernels[0].shape
        size = 1 << int(np.ceil(np.log2(count + length + EARLY_UI)))
        total = np.zeros((size // 2 + 1, phases), dtype=complex)
        for column, kernel in zip(columns, kernels):
            total += np.fft.rfft(column, size)[:, None] * np.fft.rfft(kernel, size, axis=0)
        return np.fft.irfft(total, size, axis=0)[EARLY_UI:EARLY_UI + count]

    def waveform(self, symbols, pu_code, pd_code, temp=None, vdd=None):
        """Far-end time and voltage from bit 0's start, the line at symbol 0's level before it

        The last symbol is held until the far end has shown every bit.
        """
        symbols = np.asarray(symbols)
        for code in (pu_code, pd_code):
            if np.ndim(code) and np.size(code) < symbols.size:
                raise ModelError(f"{np.size(code)} codes for {symbols.size} symbols")
        held = int(np.ceil((self.network_delay() + 5e-9) / self.ui))
        symbols = np.concatenate((symbols, np.full(held, symbols[-1])))
        pu_code, pd_code = (np.concatenate((code[:symbols.size - held], np.full(held, code[symbols.size - held - 1])))
                            if np.ndim(code) else code for code in (np.asarray(pu_code), np.asarray(pd_code)))
        levels, ohms = self.levels(symbols, pu_code, pd_code, temp, vdd)
        samples = self.far_end(levels, ohms, symbols=symbols)
        times = (np.arange(levels.size)[:, None] * self.ui + np.arange(self.phases)[None, :] * self.step)
        return times.ravel(), samples.ravel()

    def eye(self, bits, mode, pu_code, pd_code, first=64, count=127, symbols=None, taps=None,
            temp=None, vdd=None):
        """Far-end eye of the measured bits, sampled as the lane bench samples its far end

        bits are the bits sent from bit 0; symbols, if not given, come from ffe.symbols
        with the test taps. pu_code and pd_code are one code each or one per bit.
        Returns the measure.Eye and the waveform.
        """
        if symbols is None:
            symbols = ffe.symbols(list(bits), ffe.quantise(ffe.TEST_TAPS) if taps is None else taps, mode)
        symbols = np.asarray(symbols)[:len(bits)]
        if symbols.size < first + count:
            raise ModelError(f"{symbols.size} symbols can't hold {first} pre-roll and {count} measured bits")
        t, v = self.waveform(symbols, pu_code, pd_code, temp, vdd)
        return sample_eye(t, v, bits, first, count, self.network_delay(), self.ui), t, v

    def network_delay(self):
        """Time of the far-end step's middle after its source edge"""
        transfer = self.network.far_transfer(BLEND_OHMS[1])
        spectrum = transfer * self.edges.spectrum(True) * np.exp(-2j * np.pi * self.freqs * LEAD)
        step = integrate(np.fft.irfft(spectrum, self.times.size))
        return _first_time(self.times, step / transfer[0].real, 0.5) - LEAD


def edge_classes(shares, delays):
    """Edge classes of the nonzero shares: (rising, delay, mask of the shares in the class)

    Delays within one DELAY_QUANTUM share a class, as they share a kernel; a
    class always exists, so that a run without changes still has a kernel.
    """
    live = shares != 0
    keys = 2 * np.round(delays / DELAY_QUANTUM).astype(int) + (shares > 0)
    classes = [(bool(key % 2), int(key // 2) * DELAY_QUANTUM, live & (keys == key))
               for key in np.unique(keys[live])]
    return classes or [(True, 0.0, live)]


def class_sum(values, chosen):
    """Each bit's sum of the values in one class"""
    return np.where(chosen, values, 0.0).sum(axis=1)


def sample_eye(t, v, bits, first, count, delay, ui):
    """Find bit 0, then the eye of the measured bits centred on its best phase"""
    bits = list(bits)
    start = measure.find_start(t, v, bits[:first + count], ui, 0.0, delay + 4e-9)
    measured = bits[first:first + count]
    result = measure.eye(t, v, measured, start + first * ui, ui)
    start += result.phase - ui / 2
    return measure.eye(t, v, measured, start + first * ui, ui)
