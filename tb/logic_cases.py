"""Logic bench cases"""

import functools
import json
import math
import os
import random

import cocotb
from cocotb.handle import Force, Release
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from jurtex import ffe, prbs, symcheck, zq

import word_clock

WORD_PS = 8000
WORD_S = 8e-9
SETTLE_WORDS = 125
ROUND_WORDS = 2048
LOCK_LIMIT_US = 16.0
RESET_CODE = 7

# Register map of jurtex_regs
TAP_ADDRESS = 0
MODE_ADDRESS = 8
SOURCE_ADDRESS = 9
CONTROL_ADDRESS = 10
RATE_ADDRESS = 12
MODES = {"off": 0, "3tap": 1, "8tap": 2}
SOURCES = {"tx_data": 0, "prbs7": 1, "prbs31": 2}
CAL_ENABLE = 1
CAL_RESTART = 2

# Launch groups of sym: inputs d0 to d7 of each stream's 24 on the falling edge
EARLY_GROUPS = sum(0xFF << (24 * stream) for stream in range(4))
LATE_GROUPS = EARLY_GROUPS ^ ((1 << symcheck.SYM_BITS) - 1)
LATENCIES = range(1, 12)
FILL_WORDS = 12

# Samples after a register write that may mix old and new settings: the register itself, the
# five registers of the taps and their offset, the five stages of the sums and the launch of sym
UNCHECKED_AFTER_WRITE = 12


def now_ps():
    return int(get_sim_time("ps"))


def now_s():
    return get_sim_time("ps") * 1e-12


class Case:
    """Failures of one case, written to the results file when it ends"""

    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}
        cocotb.log.info("case %s", name)

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            cocotb.log.info("  fail: %s", message)
        return condition

    def close(self):
        with open(os.environ["LOGIC_RESULTS"], "a") as results:
            results.write(json.dumps({"case": self.name, "failures": self.failures,
                                      "figures": self.figures}) + "\n")


class Bench:
    """Clock, comparator from the replica model, and code monitors"""

    def __init__(self, dut):
        self.dut = dut
        self.replica = zq.Replica()
        self.case = None
        self.strobes = []
        self.code_changes = []
        self.record_strobes = False

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rate3g.value = 0
        dut.tx_data.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.cmp_out.value = 0
        self.clock_start = now_ps()
        word_clock.start(dut, WORD_PS)
        await ClockCycles(dut.wclk, 2)
        cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.watch_codes())
        cocotb.start_soon(self.watch_comparisons())
        await ClockCycles(dut.wclk, 2)

    def fail(self, message):
        if self.case is not None:
            self.case.check(False, message)

    def trial(self):
        dut = self.dut
        return {
            "rep_pu_code": int(dut.rep_pu_code.value), "rep_pd_code": int(dut.rep_pd_code.value),
            "rep_pu_en": int(dut.rep_pu_en.value), "rep_pd_en": int(dut.rep_pd_en.value),
            "rep_pu_plus": int(dut.rep_pu_plus.value), "rep_pu_minus": int(dut.rep_pu_minus.value),
            "rep_pd_plus": int(dut.rep_pd_plus.value), "rep_pd_minus": int(dut.rep_pd_minus.value),
        }

    async def comparator(self):
        # Decide on each strobe; the latch holds the output until the next one
        while True:
            await RisingEdge(self.dut.cmp_clk)
            trial = self.trial()
            try:
                decision = self.replica.cmp_out(**trial, time=now_s())
            except ValueError as error:
                self.fail(f"strobe at {now_ps()} ps: {error}")
                decision = 0
            if self.record_strobes:
                trial["pu_code"] = int(self.dut.pu_code.value)
                trial["pd_code"] = int(self.dut.pd_code.value)
                self.strobes.append(trial)
            self.dut.cmp_out.value = decision

    async def watch_codes(self):
        # Updates only on a rising wclk edge, one LSB at a time
        dut = self.dut
        previous = (int(dut.pu_code.value), int(dut.pd_code.value))
        while True:
            await First(dut.pu_code.value_change, dut.pd_code.value_change)
            await ReadOnly()
            time = now_ps()
            codes = (int(dut.pu_code.value), int(dut.pd_code.value))

            # Reset sets the codes at once
            if not int(dut.rst_n.value):
                previous = codes
                continue
            if (time - self.clock_start) % WORD_PS != 0:
                self.fail(f"code change at {time} ps, off a word boundary")
            if any(abs(new - old) > 1 for new, old in zip(codes, previous)):
                self.fail(f"codes {previous} to {codes} at {time} ps, more than one LSB")
            self.code_changes.append((time, codes))
            previous = codes

    async def watch_comparisons(self):
        # Applied codes hold still from the word before a comparison to the word after it
        dut = self.dut
        last = None
        while True:
            await FallingEdge(dut.wclk)
            if not int(dut.rst_n.value):
                last = None
                continue
            sample = (int(dut.pu_code.value), int(dut.pd_code.value),
                      int(dut.rep_pu_en.value) | int(dut.rep_pd_en.value))
            if last is not None and sample[:2] != last[:2] and (sample[2] or last[2]):
                self.fail(f"applied codes {last[:2]} to {sample[:2]} during a comparison at {now_ps()} ps")
            last = sample

    async def reset(self, words=4, rate3g=False):
        """Hold reset for some words, with rate3g set as the host sets it with the phases"""
        self.dut.rst_n.value = 0
        self.dut.rate3g.value = int(rate3g)
        await ClockCycles(self.dut.wclk, words)
        await FallingEdge(self.dut.wclk)
        self.dut.rst_n.value = 1

    async def write(self, address, value):
        """One register write, set up at a falling edge and taken at the next rising edge"""
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.reg_write.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFF
        await FallingEdge(dut.wclk)
        dut.reg_write.value = 0

    async def restart(self):
        await self.write(CONTROL_ADDRESS, CAL_ENABLE | CAL_RESTART)
        await ClockCycles(self.dut.wclk, 2)

    async def wait_lock(self, limit_words):
        """Words until locked, or None when it doesn't come within the limit or cal_error comes"""
        for word in range(limit_words):
            await RisingEdge(self.dut.wclk)
            if int(self.dut.cal_error.value):
                return None
            if int(self.dut.locked.value):
                return word + 1
        return None

    async def run_words(self, words, case, expect_locked=True):
        """Run words, failing the case on cal_error or a loss of lock"""
        for _ in range(words):
            await RisingEdge(self.dut.wclk)
            if int(self.dut.cal_error.value) or int(self.dut.locked.value) != int(expect_locked):
                case.check(False, f"cal_error {int(self.dut.cal_error.value)}, locked "
                           f"{int(self.dut.locked.value)} at {now_ps()} ps")
                return False
        return True

    def codes(self):
        return int(self.dut.pu_code.value), int(self.dut.pd_code.value)


def nearest_codes(replica, time=0.0):
    """Codes at which the trip lies within half an LSB, found on the model itself"""
    def up(code, leg, pu_code=0):
        if leg == "pu":
            return not replica.cmp_out(code - 1, 0, 1, 0, rep_pu_plus=1, time=time)
        return bool(replica.cmp_out(pu_code, code - 1, 0, 1, rep_pd_plus=1, time=time))

    pu = max([0] + [code for code in range(1, 16) if all(up(c, "pu") for c in range(1, code + 1))])
    pd = max([0] + [code for code in range(1, 16) if all(up(c, "pd", pu) for c in range(1, code + 1))])
    return pu, pd


def case(function):
    """A cocotb test whose exceptions count as failures of its case

    cocotb ends a test's clock and monitors with the test, so each case starts its own.
    """
    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        bench = Bench(dut)
        bench.case = Case(function.__name__)
        try:
            await bench.start()
            await function(dut, bench, bench.case)
        except Exception as error:
            bench.case.check(False, f"{type(error).__name__}: {error}")
        bench.case.close()
    return run


async def lock_at(bench, case, scale, limit_words=2000):
    """Reset with the replica at scale and wait for lock; the codes or None"""
    bench.replica.scale = scale
    await bench.reset()
    words = await bench.wait_lock(limit_words)
    if not case.check(words is not None, f"no lock within {limit_words} words"):
        return None
    return bench.codes()


@case
async def bring_up(dut, bench, case):
    worst_us = 0.0

    # Trip points inside, near the rails, with a pull-down apart and with comparator offset
    points = [(7.3, 7.3, 0.0), (12.6, 11.8, 0.0), (1.2, 2.1, 0.0), (4.4, 4.4, 6e-3), (9.45, 9.2, -4e-3)]
    for pull_up, pull_down, offset in points:
        bench.replica.offset_volt = offset
        scale = (zq.scale_for_trip(pull_up), zq.scale_for_trip(pull_down))
        expected = nearest_codes(zq.Replica(scale=scale, offset_volt=offset))
        bench.replica.scale = scale
        await bench.reset()
        words = await bench.wait_lock(4000)
        if not case.check(words is not None, f"trip {pull_up}, {pull_down}: no lock"):
            continue
        lock_us = words * WORD_S * 1e6
        worst_us = max(worst_us, lock_us)
        cocotb.log.info("  trip %.2f, %.2f, offset %.1f mV: codes %s in %.2f us",
                        pull_up, pull_down, offset * 1e3, bench.codes(), lock_us)
        case.check(bench.codes() == expected, f"trip {pull_up}, {pull_down}: codes {bench.codes()}, "
                   f"nearest {expected}")
        case.check(lock_us <= LOCK_LIMIT_US, f"lock took {lock_us:.2f} us")
        case.check(words > SETTLE_WORDS, f"locked after {words} words, inside the settle time")
    case.figures["bring_up_us"] = worst_us


@case
async def steady_input(dut, bench, case):
    # Replica exactly at code 9 in both legs
    codes = await lock_at(bench, case, zq.scale_for_trip(9.0))
    if codes is not None:
        case.check(codes == (9, 9), f"locked at {codes}, not (9, 9)")
        changes = len(bench.code_changes)
        await bench.run_words(8 * ROUND_WORDS, case)
        case.check(len(bench.code_changes) == changes,
                   f"codes moved {len(bench.code_changes) - changes} times under a steady input")
        case.check(bench.codes() == codes, f"codes {bench.codes()} after 8 rounds")


@case
async def rail_hold(dut, bench, case):
    # Trip within half an LSB outside each rail
    for trip, rail in ((15.3, 15), (-0.3, 0)):
        codes = await lock_at(bench, case, zq.scale_for_trip(trip))
        if codes is None:
            continue
        case.check(codes == (rail, rail), f"trip {trip}: locked at {codes}")
        await bench.run_words(6 * ROUND_WORDS, case)
        case.check(bench.codes() == (rail, rail), f"trip {trip}: codes {bench.codes()} after 6 rounds")


@case
async def code_zero_drift(dut, bench, case):
    # Lock at 0, then drift up 2.6 LSB over 16 rounds
    codes = await lock_at(bench, case, zq.scale_for_trip(0.2))
    if codes is not None:
        case.check(codes == (0, 0), f"locked at {codes}, not (0, 0)")
        start = now_s()
        duration = 16 * ROUND_WORDS * WORD_S
        bench.replica.scale = lambda time: zq.scale_for_trip(0.2 + 2.6 * min(1.0, (time - start) / duration))
        bench.record_strobes = True
        await bench.run_words(20 * ROUND_WORDS, case)
        case.check(bench.codes() == (3, 3), f"codes {bench.codes()} after drifting to 2.8")
        below = [s for s in bench.strobes if s["rep_pu_en"] and s["pu_code"] == 0 and s["rep_pu_minus"]]
        case.check(len(below) > 0, "no pull-up comparison at code 0 - 1/2")


@case
async def codes_still_in_comparisons(dut, bench, case):
    # Drift up and back so that updates fall between comparisons
    codes = await lock_at(bench, case, zq.scale_for_trip(6.1))
    if codes is not None:
        start = now_s()
        period = 24 * ROUND_WORDS * WORD_S
        bench.replica.scale = lambda time: zq.scale_for_trip(
            6.1 + 3.0 * math.sin(math.pi * min(1.0, (time - start) / period)))
        bench.record_strobes = True
        moves = len(bench.code_changes)
        await bench.run_words(26 * ROUND_WORDS, case)
        case.check(len(bench.code_changes) - moves >= 6, "too few updates to test")
        apart = [s for s in bench.strobes if s["rep_pu_en"] and s["rep_pu_code"] != s["pu_code"]]
        case.check(len(apart) > 0, "replica trial codes never differ from the applied codes")
        case.check(bench.codes() == (6, 6), f"codes {bench.codes()} after drifting back to 6.1")


@case
async def resistor_open(dut, bench, case):
    # Open the board resistor one round after lock
    codes = await lock_at(bench, case, zq.scale_for_trip(8.3))
    if codes is not None:
        await bench.run_words(ROUND_WORDS, case)
        before = bench.codes()
        bench.replica.board_ohm = math.inf
        error_word = None
        for word in range(8 * ROUND_WORDS):
            await RisingEdge(dut.wclk)
            if int(dut.cal_error.value):
                error_word = word
                break
        if case.check(error_word is not None, "no cal_error within 8 rounds of the open"):
            cocotb.log.info("  cal_error %.1f us after the open", error_word * WORD_S * 1e6)
            strobes = len(bench.strobes)
            bench.record_strobes = True
            await ClockCycles(dut.wclk, 32)
            case.check(bench.codes() == before, f"codes {bench.codes()}, not restored to {before}")
            frozen = bench.codes()
            await ClockCycles(dut.wclk, 3 * ROUND_WORDS)
            case.check(len(bench.strobes) == strobes, "comparisons after cal_error")
            case.check(bench.codes() == frozen, f"codes moved to {bench.codes()} while frozen")
            case.check(int(dut.cal_error.value) == 1, "cal_error cleared by itself")


@case
async def resistor_short(dut, bench, case):
    # Short at bring-up: the pull-up search runs into code 15
    bench.replica.board_ohm = 0.0
    await bench.reset()
    changes = len(bench.code_changes)
    words = await bench.wait_lock(4000)
    case.check(words is None, "locked with the board resistor shorted")
    case.check(int(dut.cal_error.value) == 1, "no cal_error with the board resistor shorted")
    await ClockCycles(dut.wclk, 2 * ROUND_WORDS)
    case.check(int(dut.locked.value) == 0, "locked after cal_error")
    case.check(len(bench.code_changes) == changes and bench.codes() == (RESET_CODE, RESET_CODE),
               f"codes {bench.codes()} left the reset codes")

    # Mend it and restart
    bench.replica.board_ohm = zq.BOARD_OHM
    bench.replica.scale = zq.scale_for_trip(10.2)
    await bench.restart()
    words = await bench.wait_lock(4000)
    case.check(words is not None and bench.codes() == (10, 10),
               f"after restart: locked {words is not None}, codes {bench.codes()}")
    case.check(int(dut.cal_error.value) == 0, "cal_error still set after restart")


@case
async def word_boundary_updates(dut, bench, case):
    # Walk from the reset codes to 13, then track a drift down
    changes = len(bench.code_changes)
    codes = await lock_at(bench, case, zq.scale_for_trip(13.2))
    if codes is not None:
        walk = bench.code_changes[changes:]
        case.check([c for _, c in walk] == [(code, code) for code in range(8, 14)],
                   f"walk to lock {[c for _, c in walk]}")
        steps = {(time - bench.clock_start) // WORD_PS for time, _ in walk}
        case.check(len(steps) == len(walk) == 6, "walk steps not one a word")
        start = now_s()
        duration = 10 * ROUND_WORDS * WORD_S
        bench.replica.scale = lambda time: zq.scale_for_trip(13.2 - 2.0 * min(1.0, (time - start) / duration))
        moves = len(bench.code_changes)
        await bench.run_words(12 * ROUND_WORDS, case)
        tracked = bench.code_changes[moves:]
        case.check(len(tracked) >= 2, f"only {len(tracked)} updates while tracking")
        gaps = [b[0] - a[0] for a, b in zip(tracked, tracked[1:])]
        case.check(all(gap >= WORD_PS for gap in gaps), "two updates inside one word")
        case.check(bench.codes() == (11, 11), f"codes {bench.codes()} after drifting to 11.2")


class Stream:
    """tx_data words in, sym out, with register writes between words

    sym is sampled after each rising edge, when both launch groups hold the same word. The
    groups are checked to move only on their own edge.
    """

    def __init__(self, bench):
        self.bench = bench
        self.sent = []
        self.samples = []
        self.settings = []
        self.write_slots = []
        self.pending = []
        self.taps = list(ffe.quantise(ffe.TEST_TAPS))
        self.mode = "8tap"
        self.source = "tx_data"

    def write_taps(self, taps):
        for index, tap in enumerate(taps):
            self.pending.append((TAP_ADDRESS + index, ffe.to_register(tap)))

    def write_mode(self, mode):
        self.pending.append((MODE_ADDRESS, MODES[mode]))

    def write_source(self, source):
        self.pending.append((SOURCE_ADDRESS, SOURCES[source]))

    def apply(self, address, value):
        if address == MODE_ADDRESS:
            self.mode = next(name for name, code in MODES.items() if code == value)
        elif address == SOURCE_ADDRESS:
            self.source = next(name for name, code in SOURCES.items() if code == value)
        else:
            self.taps[address - TAP_ADDRESS] = ffe.from_register(value)

    async def send(self, words):
        dut = self.bench.dut
        for word in words:
            await FallingEdge(dut.wclk)
            await ReadOnly()
            fall = int(dut.sym.value)
            if self.samples and (fall ^ self.samples[-1]) & LATE_GROUPS:
                self.bench.fail(f"sym groups 2 and up moved on a falling edge at {now_ps()} ps")

            # Drive the word and at most one write for the next rising edge
            await Timer(1, unit="ns")
            dut.reg_write.value = 0
            if self.pending:
                address, value = self.pending.pop(0)
                dut.reg_write.value = 1
                dut.reg_addr.value = address
                dut.reg_wdata.value = value
                self.apply(address, value)
                self.write_slots.append(len(self.sent))
            dut.tx_data.value = word
            self.sent.append(word)
            self.settings.append((tuple(self.taps), self.mode))

            await RisingEdge(dut.wclk)
            await ReadOnly()
            rise = int(dut.sym.value)
            if (rise ^ fall) & EARLY_GROUPS:
                self.bench.fail(f"sym groups 0 and 1 moved on a rising edge at {now_ps()} ps")
            self.samples.append(rise)
        if self.pending:
            self.bench.fail(f"{len(self.pending)} register writes left unsent")


def unchecked(stream):
    """Samples that may mix the settings before and after a register write"""
    return {slot + offset for slot in stream.write_slots for offset in range(UNCHECKED_AFTER_WRITE + 1)}


def random_taps(generator):
    return [generator.randint(ffe.TAP_MIN, ffe.TAP_MAX) for _ in range(ffe.TAP_COUNT)]


async def check_ffe_modes(dut, bench, case, rate3g):
    """Every mode with writes mid-stream against the reference at one rate"""
    generator = random.Random(11)
    width = prbs.bits_per_word(rate3g)
    await bench.reset(rate3g=rate3g)
    await ClockCycles(dut.wclk, 4)
    stream = Stream(bench)

    def words(count):
        return [generator.getrandbits(width) for _ in range(count)]

    # Reset taps in 8-tap mode, then every mode with writes mid-stream
    await stream.send(words(48))
    plan = [
        ("3-tap with the test taps, c2..c6 nonzero", lambda: stream.write_mode("3tap")),
        ("3-tap with random taps", lambda: stream.write_taps(random_taps(generator))),
        ("8-tap with random taps", lambda: (stream.write_mode("8tap"), stream.write_taps(random_taps(generator)))),
        ("8-tap saturating high", lambda: stream.write_taps([ffe.TAP_MAX] * 8)),
        ("8-tap saturating low", lambda: stream.write_taps([ffe.TAP_MIN] * 8)),
        ("FFE off", lambda: stream.write_mode("off")),
        ("3-tap with random taps", lambda: (stream.write_mode("3tap"), stream.write_taps(random_taps(generator)))),
        ("8-tap with random taps", lambda: (stream.write_mode("8tap"), stream.write_taps(random_taps(generator)))),
        ("8-tap with random taps", lambda: stream.write_taps(random_taps(generator))),
        ("8-tap with the test taps", lambda: stream.write_taps(ffe.quantise(ffe.TEST_TAPS))),
    ]
    for name, write in plan:
        cocotb.log.info("  %s", name)
        write()
        await stream.send(words(48))

    # Find the latency on the reset segment alone, then compare everything after the fill
    skip = unchecked(stream) | set(range(FILL_WORDS))
    results = {latency: symcheck.mismatches(stream.samples, stream.sent, stream.settings, latency, skip,
                                            rate3g)
               for latency in LATENCIES}
    fits = [latency for latency, wrong in results.items() if not [index for index in wrong if index < 48]]
    if not case.check(len(fits) == 1, f"latencies that fit the reset segment: {fits}"):
        return
    latency = fits[0]
    case.figures["ffe_latency_words_3g" if rate3g else "ffe_latency_words"] = latency
    wrong = results[latency]
    checked = len(stream.samples) - len(skip | set(range(latency)))
    cocotb.log.info("  latency %d words, %d of %d sym words differ", latency, len(wrong), checked)
    case.check(not wrong, f"{len(wrong)} sym words differ from the reference, first at word {wrong[:3]}")


@case
async def ffe_modes(dut, bench, case):
    await check_ffe_modes(dut, bench, case, rate3g=False)


@case
async def ffe_modes_3g(dut, bench, case):
    await check_ffe_modes(dut, bench, case, rate3g=True)


async def check_prbs_sources(dut, bench, case, rate3g):
    """Each generator through FFE off, found in its own sequence and followed for 240 words"""
    await bench.reset(rate3g=rate3g)
    await ClockCycles(dut.wclk, 4)
    for source, polynomial, search_bits in (("prbs7", prbs.PRBS7, 127), ("prbs31", prbs.PRBS31, 60000)):
        stream = Stream(bench)
        stream.write_mode("off")
        stream.write_source(source)
        await stream.send([0] * 256)
        try:
            received = [bit for sample in stream.samples[16:]
                        for bit in symcheck.ffe_off_bits(sample, rate3g)]
            position, errors = symcheck.prbs_errors(received, polynomial, search_bits)
        except ValueError as error:
            case.check(False, f"{source}: {error}")
            continue
        cocotb.log.info("  %s: %d bits compared from position %d, %d differ",
                        source, len(received), position, errors)
        case.check(errors == 0, f"{source}: {errors} of {len(received)} bits differ")
        case.check(len(received) >= 240 * prbs.bits_per_word(rate3g),
                   f"{source}: only {len(received)} bits compared")


@case
async def prbs_sources(dut, bench, case):
    await check_prbs_sources(dut, bench, case, rate3g=False)


@case
async def prbs_sources_3g(dut, bench, case):
    await check_prbs_sources(dut, bench, case, rate3g=True)


def unknown_outputs(dut):
    """Names of the outputs that hold an unknown or floating bit"""
    names = ["reg_rdata", "sym", "pu_code", "pd_code", "rep_pu_code", "rep_pd_code", "rep_pu_en",
             "rep_pd_en", "rep_pu_plus", "rep_pu_minus", "rep_pd_plus", "rep_pd_minus", "cmp_clk",
             "locked", "cal_error"]
    return [name for name in names if not getattr(dut, name).value.is_resolvable]


async def watch_unknowns(dut, case):
    """Fail the case on any unknown output just after either wclk edge"""
    while True:
        await First(RisingEdge(dut.wclk), FallingEdge(dut.wclk))
        await ReadOnly()
        unknown = unknown_outputs(dut)
        if unknown:
            case.check(False, f"unknown outputs {unknown} at {now_ps()} ps")
            return


async def read_register(dut, address):
    """reg_rdata one rising edge after reg_addr is set"""
    await FallingEdge(dut.wclk)
    dut.reg_addr.value = address
    await RisingEdge(dut.wclk)
    await ReadOnly()
    return int(dut.reg_rdata.value)


@case
async def rate_change(dut, bench, case):
    # Set the replica's trip points and find the model's codes for them
    scale = (zq.scale_for_trip(6.3), zq.scale_for_trip(9.2))
    expected = nearest_codes(zq.Replica(scale=scale))
    bench.replica.scale = scale
    generator = random.Random(23)
    cocotb.start_soon(watch_unknowns(dut, case))

    # Start at 2 Gb/s, then change to 3 Gb/s and back, each time under reset
    await bench.reset(rate3g=False)
    for rate3g in (True, False):
        name = "3 Gb/s" if rate3g else "2 Gb/s"
        width = prbs.bits_per_word(not rate3g)
        words = await bench.wait_lock(4000)
        case.check(words is not None, f"before the change to {name}: no lock")

        # Fill the FFE with data at the old rate, then change the rate under reset
        stream = Stream(bench)
        await stream.send([generator.getrandbits(width) for _ in range(16)])
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await ClockCycles(dut.wclk, 2)
        dut.rate3g.value = int(rate3g)
        await ClockCycles(dut.wclk, 6)
        await ReadOnly()
        history = {"current": dut.ffe.current.value, "previous": dut.ffe.previous.value, "sym": dut.sym.value}
        for register, value in history.items():
            case.check(value.is_resolvable and int(value) == 0, f"{name}: {register} is {value} under reset")
        await FallingEdge(dut.wclk)
        dut.rst_n.value = 1
        cocotb.log.info("  reset released at %s", name)

        # Lock again at the model's codes and read the rate back
        words = await bench.wait_lock(4000)
        if case.check(words is not None, f"{name}: no lock after the change"):
            cocotb.log.info("  locked at %s in %.2f us, codes %s", name, words * WORD_S * 1e6, bench.codes())
            case.check(bench.codes() == expected, f"{name}: codes {bench.codes()}, nearest {expected}")
        case.check(await read_register(dut, RATE_ADDRESS) == int(rate3g),
                   f"{name}: rate register reads {int(dut.reg_rdata.value)}")

        # Find PRBS7's seed at the start of a word, so the framing starts at group 0
        # FFE off goes through the taps' registers before PRBS7 is selected, so every word
        # from the seed on is sent with FFE off.
        stream = Stream(bench)
        stream.write_mode("off")
        await stream.send([0] * 16)
        stream.write_source("prbs7")
        await stream.send([0] * 40)
        try:
            first = next(index for index, sample in enumerate(stream.samples) if index >= 16 and sample)
            received = [bit for sample in stream.samples[first:] for bit in symcheck.ffe_off_bits(sample, rate3g)]
            position, errors = symcheck.prbs_errors(received, prbs.PRBS7, 127)
        except (StopIteration, ValueError) as error:
            case.check(False, f"{name}: no PRBS7 framing found: {error!r}")
            continue
        cocotb.log.info("  PRBS7 at %s from position %d, %d of %d bits differ", name, position,
                        errors, len(received))
        case.check(position == 0 and errors == 0,
                   f"{name}: PRBS7 from position {position} with {errors} errors")


@case
async def phase_time_out(dut, bench, case):
    # Hold the loop's done flag low so that each phase in turn runs out of time
    for phase, allowed in (("pull-up search", 0), ("pull-down search", 1), ("tracking", 2)):
        bench.replica.scale = zq.scale_for_trip(5.2)
        await bench.reset()
        done_seen = 0
        words = 0
        while done_seen < allowed and words < 6000:
            await RisingEdge(dut.wclk)
            words += 1
            done_seen += int(dut.step_done.value)
        await FallingEdge(dut.wclk)
        dut.step_done.value = Force(0)
        start = words
        while not int(dut.cal_error.value) and words < start + 8000:
            await RisingEdge(dut.wclk)
            words += 1
        dut.step_done.value = Release()
        if case.check(int(dut.cal_error.value) == 1, f"{phase}: no time-out in {words - start} words"):
            cocotb.log.info("  %s timed out after %d words", phase, words - start)
        case.check(int(dut.locked.value) == int(phase == "tracking"),
                   f"{phase}: locked {int(dut.locked.value)} after the time-out")
        await ClockCycles(dut.wclk, 64)
        case.check(not int(dut.rep_pu_en.value) and not int(dut.rep_pd_en.value),
                   f"{phase}: replica still on after the time-out")


@case
async def rail_pressure(dut, bench, case):
    # Lock at 14, then move the trip to 16.5: one step to 15, then four more majorities push past it
    codes = await lock_at(bench, case, zq.scale_for_trip(14.2))
    if codes is None:
        return
    case.check(codes == (14, 14), f"locked at {codes}, not (14, 14)")
    bench.replica.scale = zq.scale_for_trip(16.5)
    at_rail = None
    error_word = None
    for word in range(16 * ROUND_WORDS):
        await RisingEdge(dut.wclk)
        if at_rail is None and bench.codes()[0] == 15:
            at_rail = word
        if int(dut.cal_error.value):
            error_word = word
            break
    if not case.check(at_rail is not None and error_word is not None,
                      f"pull-up reached 15 at word {at_rail}, cal_error at word {error_word}"):
        return
    rounds = (error_word - at_rail) / ROUND_WORDS
    cocotb.log.info("  cal_error %.1f rounds after the pull-up reached 15", rounds)
    case.check(3.5 <= rounds <= 4.5, f"cal_error {rounds:.1f} rounds after reaching the rail, not after four pushes")
    await ClockCycles(dut.wclk, 32)
    case.check(bench.codes() == (14, 14), f"codes {bench.codes()}, not restored to (14, 14)")
    case.check(int(dut.locked.value) == 1, "locked dropped on an error after lock")
