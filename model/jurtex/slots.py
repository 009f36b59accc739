"""Slot timing of the four streams"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jurtex import blocks, ffe, framing, launch, prbs, rates, spice

STREAMS = ffe.STREAMS
POSITIONS = ffe.GROUP_SYMBOLS
MAX_RUN = 7
DIRECTIONS = ("rising", "falling")
MIN_CLASS = 2
PERIOD = 127

# Pool runs of five bits or more into one class. One PRBS7 period holds one rising edge after
# six zeros and none after seven, and no falling edge after exactly six ones, while the term
# fitted on longer runs at tt is flat from run three or four on at both rates.
POOLED_RUN = 5

# Each stream sends one period of PRBS7 from its start, after a pre-roll of the bits before
# it that fills the last word. The serialiser needs no more: it sends the held low level
# through word 0's window, and the first edges out of it fit as well as the rest. These
# starts give every run class and position twice at both rates.
STARTS = (0, 21, 36, 70)

# Pad bus wire of each side, from the data path's floorplan
PAD_BUS_FARAD = 30e-15

STEP = 5e-12
MAX_STEP = 20e-12


class SlotError(Exception):
    pass


# Stimulus


def stream_pattern(start, count):
    """count bits of PRBS7 that end with its period from start, the bits before it leading"""
    if count < PERIOD:
        raise SlotError(f"a stream needs at least the {PERIOD} bits of one PRBS7 period, not {count}")
    sequence = np.array(prbs.prbs7(PERIOD), dtype=int)
    return np.take(sequence, np.arange(count) + start - (count - PERIOD), mode="wrap")


def transitions(bits, previous=0):
    """Index, direction column and run class of each transition of one stream's bits

    run counts the bits before the edge at the old level; the previous level counts
    as held long before bit 0, so the first run is MAX_RUN.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)) or previous not in (0, 1):
        raise SlotError("a stream's bits and its previous level must be 0 or 1")
    indices, columns, runs = [], [], []
    level, run = previous, MAX_RUN
    for index, bit in enumerate(bits):
        if bit != level:
            indices.append(index)
            columns.append(0 if bit else 1)
            runs.append(min(run, MAX_RUN))
            level, run = bit, 1
        else:
            run += 1
    return np.array(indices, dtype=int), np.array(columns, dtype=int), np.array(runs, dtype=int)


def run_class(runs):
    """Run class of each run length: 1 to POOLED_RUN - 1 as they are, longer runs pooled"""
    return np.minimum(runs, POOLED_RUN)


def class_name(run):
    return f"run {run}" if run < POOLED_RUN else f"run {POOLED_RUN} or more"


def class_shortfall(bits, previous=0):
    """Run classes (run, direction) that occur fewer than MIN_CLASS times"""
    _, columns, runs = transitions(bits, previous)
    classes = run_class(runs)
    missing = []
    for run in range(1, POOLED_RUN + 1):
        for column, direction in enumerate(DIRECTIONS):
            count = int(np.count_nonzero((classes == run) & (columns == column)))
            if count < MIN_CLASS:
                missing.append(f"{class_name(run)} {direction} ({count})")
    return missing


def stream_bits(rate):
    """Bits of the four streams, [stream, symbol]: one PRBS7 period each in the fewest whole words"""
    count = -(-PERIOD // rate.word_bits) * rate.word_bits
    return np.array([stream_pattern(start, count) for start in STARTS])


def check_bits(bits):
    """Fail on a stream whose bits miss a run class"""
    for stream, row in enumerate(bits):
        missing = class_shortfall(row)
        if missing:
            raise SlotError(f"stream {stream}'s bits hold too few transitions of "
                            + ", ".join(missing))


def codes_of(bits):
    """Symbol codes from the four streams' bits, bit k from stream k"""
    bits = np.asarray(bits, dtype=int)
    return sum(bits[k] << k for k in range(STREAMS))


# Deck


def slot_deck(setting, rate, pu_code, pd_code, bits, found):
    """The four streams of the lane on one clkbuf and wclkgen, each into its own share of the pads"""
    vdd = setting.vdd
    bits = np.asarray(bits, dtype=int)
    if bits.shape[0] != STREAMS or bits.shape[1] % rate.word_bits:
        raise SlotError(f"the deck needs whole {rate.word_bits}-bit words for {STREAMS} streams")
    lines = [f"Slot timing of the four streams at {rate.name}", *setting.includes(),
             ".include bench_cells.spice", f".include {spice.ROOT / 'spice' / 'stream.spice'}", "",
             "* supplies", f"vlane vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}", f"vcm pad_cm 0 {vdd / 2}",
             "", "* clock phases through the bench's 50 ohm source"]

    # Write the phases to a thousandth of a ps, since a period rounded to 0.1 ps at 3 Gb/s
    # drifts 4 ps against the UI grid over the run
    for phase in range(4):
        delay = phase * rate.ui - blocks.CLOCK_EDGE / 2 + rate.period
        width = rate.period / 2 - blocks.CLOCK_EDGE
        lines.append(f"vck{phase} ck{phase}_source 0 PULSE(0 {vdd} {delay * 1e12:.3f}p "
                     f"{blocks.CLOCK_EDGE * 1e12:.0f}p {blocks.CLOCK_EDGE * 1e12:.0f}p {width * 1e12:.3f}p "
                     f"{rate.period * 1e12:.3f}p)")
        lines.append(f"rck{phase} ck{phase}_source ck{phase} {blocks.SOURCE_OHMS}")
    lines += ["xclkbuf ck0 ck1 ck2 ck3 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf", "",
              f"* word clock, rate3g {'high' if rate.rate3g else 'low'} from a logic buffer as by the host's pin"]
    lines += blocks.buffered("rate", [1 if rate.rate3g else 0], [0.0], vdd, "rate3g")
    lines += [*rate.wclkgen_start("xwclkgen", vdd),
              "xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen",
              "", "* wclk loaded as in the lane and the framing run: the code register's gates and the logic's input",
              "xcodereg wclk vdd 0 codereg_gates", f"cwclk_logic wclk 0 {framing.WCLK_LOAD}",
              "", "* trunk wire loads, the lane's and the framing run's"]
    lines += [f"cwire_{node} {node} 0 {farad}" for node, farad in framing.TRUNK_WIRES.items()]
    try:
        lines += framing.gate_load(setting, "codereg", framing.CODEREG_PORTS)
    except framing.FramingError as error:
        raise SlotError(str(error)) from None
    lines += ["", "* impedance codes"]
    lines += blocks.code_levels("pu", pu_code, vdd) + blocks.code_levels("pd", pd_code, vdd)

    # Launch each bit at its own wclk edge of the framing run plus the routed clock-to-output
    # A last word repeats the last code, so that the pads hold after the measured bits.
    try:
        delays = launch.delays(setting.corner)
    except launch.LaunchError as error:
        raise SlotError(str(error)) from None
    codes = [int(code) for code in codes_of(bits)]
    codes += [codes[-1]] * rate.word_bits
    words = [ffe.sym_vector(codes[start:start + rate.word_bits])
             for start in range(0, len(codes), rate.word_bits)]
    ports = framing.launch_times(found, delays, rate, len(words))
    for k in range(STREAMS):
        lines += ["", f"* data of stream {k}, as the logic launches it"]
        for index in range(rate.word_bits):
            levels = [0] + [word[rate.word_bits * k + index] for word in words]
            lines += framing.buffered(f"d{k}_{index}", f"d{k}_{index}", levels, ports[:, index], found, vdd)
    if rate.word_bits < 24:
        lines += ["", "* groups 4 and 5 held low, as the logic holds them at 2 Gb/s",
                  "xheld 0 0 0 vdd_bench vdd_bench held sky130_fd_sc_hd__buf_2"]

    # Load each stream with its share of the pads: capacitance by 2^k / 15 and receiver
    # resistance by 15 / 2^k, so that every stream sees the lane's pad time constant
    for k in range(STREAMS):
        legs = 1 << k
        share = legs / blocks.LEGS
        data = [f"d{k}_{index}" for index in range(rate.word_bits)] + ["held"] * (24 - rate.word_bits)
        lines += ["", f"* stream {k}, {legs} legs a side, and its share of the pads",
                  f"xstream{k} " + " ".join(data) +
                  " sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270"
                  f" pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp{k} txn{k} vdd 0 stream seg={legs}",
                  f"cpadp{k} txp{k} 0 {(blocks.PAD_FARAD + PAD_BUS_FARAD) * share:.4g}",
                  f"cpadn{k} txn{k} 0 {(blocks.PAD_FARAD + PAD_BUS_FARAD) * share:.4g}",
                  f"rpadp{k} txp{k} pad_cm {blocks.RECEIVER_OHM / share:.4g}",
                  f"rpadn{k} txn{k} pad_cm {blocks.RECEIVER_OHM / share:.4g}"]
    pads = " ".join(f"v(txp{k}) v(txn{k})" for k in range(STREAMS))
    stop = deck_stop(rate, bits.shape[1])
    lines += ["", f".save {pads} v(wclk)", ".option klu",
              f".tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "linearize",
              f"wrdata slots.txt {pads} v(wclk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_stop(rate, count):
    """End of the run: the last word's bits reach the pads about 3.5 ns after its window opens"""
    return rate.first_window() + count / rate.word_bits * rates.WORD + 5e-9


# Fit


def pad_crossings(times, values):
    """Zero crossings of one differential pad voltage and whether each rises"""
    signs = np.sign(values)
    signs[signs == 0] = 1
    index = np.nonzero(np.diff(signs))[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), v1 > v0


def design(positions, columns, runs):
    """Least-squares matrix: p[position, direction], then r[class, direction] for classes 2 to POOLED_RUN"""
    matrix = np.zeros((positions.size, POSITIONS * 2 + (POOLED_RUN - 1) * 2))
    rows = np.arange(positions.size)
    matrix[rows, positions * 2 + columns] = 1
    classes = run_class(runs)
    long = classes > 1
    matrix[rows[long], POSITIONS * 2 + (classes[long] - 2) * 2 + columns[long]] = 1
    return matrix


def fit(times, pads, bits, rate, after=0.0, previous=0):
    """Slot timing of the four streams from their differential pad voltages

    pads[:, k] is stream k's differential pad voltage at times, and bits[k] its
    bits in the order sent, bit n in position n % 4 and due at n UI on a grid whose
    start is fitted to every crossing of the four streams, so skew between streams
    stays in the tables. Crossings before the time after are left out.
    """
    times = np.asarray(times, dtype=float)
    pads = np.asarray(pads, dtype=float)
    bits = np.asarray(bits)
    if times.ndim != 1 or times.size < 2 or pads.shape != (times.size, STREAMS):
        raise SlotError(f"slot timing needs a time vector and {STREAMS} pad voltages at each time")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(pads)) or np.any(np.diff(times) <= 0):
        raise SlotError("the pad waveforms are not finite or their time does not increase")
    if bits.ndim != 2 or bits.shape[0] != STREAMS:
        raise SlotError(f"slot timing needs the bits of {STREAMS} streams")
    keep = times > after
    times, pads = times[keep], pads[keep]

    # Match each stream's crossings to its transitions, in order
    streams = []
    for k in range(STREAMS):
        indices, columns, runs = transitions(bits[k], previous)
        positions = indices % POSITIONS
        for position in range(POSITIONS):
            for column, direction in enumerate(DIRECTIONS):
                count = np.count_nonzero((positions == position) & (columns == column))
                if count < MIN_CLASS:
                    raise SlotError(f"stream {k} has {count} {direction} transitions in position {position}, "
                                    f"fewer than {MIN_CLASS}")
        missing = class_shortfall(bits[k], previous)
        if missing:
            raise SlotError(f"stream {k}'s bits hold too few transitions of " + ", ".join(missing))
        crossed, rising = pad_crossings(times, pads[:, k])
        if crossed.size != indices.size:
            raise SlotError(f"stream {k}'s pads crossed {crossed.size} times for {indices.size} transitions")
        wrong = np.nonzero(rising != (columns == 0))[0]
        if wrong.size:
            raise SlotError(f"stream {k}'s crossing {wrong[0]} goes the other way from its bit")
        streams.append((crossed, indices, positions, columns, runs))

    # Fit one grid start to the crossings of every stream
    start = np.mean(np.concatenate([crossed - indices * rate.ui for crossed, indices, *_ in streams]))
    position_table = np.zeros((STREAMS, POSITIONS, 2))
    run_table = np.zeros((STREAMS, MAX_RUN, 2))
    residual = np.zeros(STREAMS)
    counts = np.zeros(STREAMS, dtype=int)
    for k, (crossed, indices, positions, columns, runs) in enumerate(streams):
        errors = crossed - indices * rate.ui - start
        if np.any(np.abs(errors) >= rate.ui / 2):
            raise SlotError(f"stream {k} crosses {np.abs(errors).max() * 1e12:.1f} ps off its UI grid, "
                            "more than half a UI")
        matrix = design(positions, columns, runs)
        solution, _, rank, _ = np.linalg.lstsq(matrix, errors, rcond=None)
        if rank < matrix.shape[1]:
            raise SlotError(f"stream {k}'s transitions do not separate position from run length")
        position_table[k] = solution[:POSITIONS * 2].reshape(POSITIONS, 2)

        # Fill runs POOLED_RUN to MAX_RUN with the pooled term, so that the table keeps a row a run
        pooled = solution[POSITIONS * 2:].reshape(POOLED_RUN - 1, 2)
        run_table[k, 1:POOLED_RUN] = pooled
        run_table[k, POOLED_RUN:] = pooled[-1]
        residual[k] = math.sqrt(np.mean((errors - matrix @ solution) ** 2))
        counts[k] = crossed.size
    return StreamTiming(rate.name, rate.ui, position_table, run_table, residual, counts)


@dataclass
class StreamTiming:
    """Fitted crossing time errors of the four streams at one rate

    position[stream, position, direction] and run[stream, run - 1, direction] in s,
    direction 0 rising and 1 falling; a transition after a run of r bits at the old
    level in position p is late by position[k, p, d] + run[k, min(r, 7) - 1, d], run 1
    being 0. The fit pools runs of POOLED_RUN or more, so it gives runs 5 to 7 one value.
    residual[stream] is the fit's rms error and crossings[stream] its count.
    """

    rate: str
    ui: float
    position: np.ndarray
    run: np.ndarray
    residual: np.ndarray
    crossings: np.ndarray

    def __post_init__(self):
        self.position = np.asarray(self.position, dtype=float)
        self.run = np.asarray(self.run, dtype=float)
        self.residual = np.asarray(self.residual, dtype=float)
        self.crossings = np.asarray(self.crossings, dtype=int)
        if self.rate not in rates.RATES:
            raise SlotError(f"slot timing names rate {self.rate!r}, not one of {', '.join(rates.RATES)}")
        if self.position.shape != (STREAMS, POSITIONS, 2) or self.run.shape != (STREAMS, MAX_RUN, 2):
            raise SlotError(f"slot timing needs tables of ({STREAMS}, {POSITIONS}, 2) "
                            f"and ({STREAMS}, {MAX_RUN}, 2)")
        if self.residual.shape != (STREAMS,) or self.crossings.shape != (STREAMS,):
            raise SlotError(f"slot timing needs a residual and a crossing count for each of {STREAMS} streams")
        finite = [self.position, self.run, self.residual, np.array([self.ui])]
        if not all(np.all(np.isfinite(table)) for table in finite) or not self.ui > 0:
            raise SlotError("slot timing holds a value that is not finite")
        if np.any(self.run[:, 0] != 0):
            raise SlotError("slot timing's run-length term of run 1 must be 0")

    def offsets(self, codes, previous_code=0):
        """Time error in s of stream k's transition into symbol n, [n, k]; 0 where bit k holds

        Symbol n sits in position n % 4, so codes start on a group. previous_code
        counts as held long before codes[0].
        """
        codes = np.asarray(codes)
        if codes.ndim != 1 or codes.size == 0:
            raise SlotError("offsets need a sequence of codes")
        if not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes > ffe.CODE_MAX)):
            raise SlotError(f"offsets need integer codes 0 to {ffe.CODE_MAX}")
        if not (isinstance(previous_code, (int, np.integer)) and 0 <= previous_code <= ffe.CODE_MAX):
            raise SlotError(f"previous code {previous_code!r} is not a code 0 to {ffe.CODE_MAX}")
        result = np.zeros((codes.size, STREAMS))
        for k in range(STREAMS):
            indices, columns, runs = transitions((codes >> k) & 1, (int(previous_code) >> k) & 1)
            result[indices, k] = self.position[k, indices % POSITIONS, columns] + self.run[k, runs - 1, columns]
        return result

    def classes(self):
        """Fitted error of every class, [stream, position, run - 1, direction]"""
        return self.position[:, :, None, :] + self.run[:, None, :, :]

    def spread(self):
        classes = self.classes()
        return float(classes.max() - classes.min())

    def summary(self):
        lines = []
        for k in range(STREAMS):
            span = self.position[k].max(axis=0) - self.position[k].min(axis=0)
            long = self.run[k, MAX_RUN - 1]
            lines.append(f"slots: stream {k} at {self.rate}: positions span {span[0] * 1e12:.2f} ps rising, "
                         f"{span[1] * 1e12:.2f} ps falling; longest run against run 1 {long[0] * 1e12:+.2f} ps rising, "
                         f"{long[1] * 1e12:+.2f} ps falling; residual {self.residual[k] * 1e12:.2f} ps rms "
                         f"over {self.crossings[k]} crossings")
        lines.append(f"slots: spread {self.spread() * 1e12:.2f} ps over streams, positions, runs and "
                     f"directions at {self.rate}")
        return lines

    def save(self, path):
        record = {"rate": self.rate, "ui_s": self.ui, "position_s": self.position.tolist(),
                  "run_s": self.run.tolist(), "residual_s": self.residual.tolist(),
                  "crossings": self.crossings.tolist()}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SlotError(f"missing {path}")
        try:
            record = json.loads(path.read_text())
            return cls(record["rate"], float(record["ui_s"]), record["position_s"], record["run_s"],
                       record["residual_s"], record["crossings"])
        except (ValueError, KeyError, TypeError) as error:
            raise SlotError(f"{path} is not a slot timing record: {error}") from None


# Bench


def read_pads(path):
    """Time and the four streams' differential pad voltages from the deck's table"""
    path = Path(path)
    if not path.is_file():
        raise SlotError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SlotError(f"{path} can't be read: {error}") from None
    columns = 2 + 2 * STREAMS
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SlotError(f"{path} holds {table.shape} values, not rows of {columns} finite numbers")
    pairs = table[:, 1:1 + 2 * STREAMS]
    return table[:, 0], pairs[:, 0::2] - pairs[:, 1::2], table[:, -1]


def measure(setting, rate, pu_code, pd_code, found=None):
    """Run the four streams at the setting's corner and rate; return their timing and CPU seconds

    found is the bench's framing at the rate, or None to run the framing deck here.
    """
    setting.check()
    bits = stream_bits(rate)
    check_bits(bits)
    name = f"slots_{rate.name}"
    stop = deck_stop(rate, bits.shape[1])
    try:
        found = found or framing.measure(setting, rate, stop)
    except framing.FramingError as error:
        raise SlotError(f"framing: {error}") from None
    blocks.report(f"slots: {bits.shape[1]} bits a stream at {rate.name}, codes {pu_code} and {pd_code}, "
                  f"wclk {found.latency() * 1e12:.0f} ps after the ck0 edge")
    _, seconds = blocks.run_deck(setting, name, slot_deck(setting, rate, pu_code, pd_code, bits, found),
                                 priority=spice.SIDE)
    times, pads, wclk = read_pads(setting.folder / name / "slots.txt")
    words = -(-bits.shape[1] // rate.word_bits) + 1
    try:
        offset = framing.check(found, times, wclk, setting.vdd, words)
    except framing.FramingError as error:
        raise SlotError(f"framing: {error}") from None
    blocks.report(f"slots: {rate.name}: the run's wclk edges stand within {offset * 1e12:.1f} ps of the framing's")
    return fit(times, pads, bits, rate, after=rate.first_window()), seconds


def main(argv):
    parser = argparse.ArgumentParser(description="Slot timing of the four streams at both rates")
    parser.add_argument("--corner", default=None, help="corner when run by hand (default tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/model/CORNER)")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"),
                        help="impedance codes (default the legs' nearest to 50 ohm at the corner)")
    args = parser.parse_args(argv)
    setting = blocks.Setting.from_environment(args.corner, args.folder)
    try:
        setting.check()
        if args.codes:
            pu_code, pd_code = args.codes
        else:
            legs, _ = blocks.measure_legs(setting)
            pu_code = legs.nearest_code("pu", setting.temp, setting.vdd)
            pd_code = legs.nearest_code("pd", setting.temp, setting.vdd)

        # Run both rates side by side, one ngspice each
        with ThreadPoolExecutor(max_workers=len(rates.RATES)) as pool:
            runs = {name: pool.submit(measure, setting, rate, pu_code, pd_code)
                    for name, rate in rates.RATES.items()}
            results = {name: run.result() for name, run in runs.items()}
    except (SlotError, blocks.BenchError) as error:
        blocks.report(f"slots: failed: {error}")
        return 1
    for name, (timing, seconds) in results.items():
        path = setting.folder / f"slots_{name}.json"
        timing.save(path)
        for line in timing.summary():
            blocks.report(line)
        blocks.report(f"slots: {name} took {seconds:.1f} CPU s, tables in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
