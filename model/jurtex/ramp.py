"""Supply and temperature ramp on the model"""

import json
import math
import os
import resource
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from jurtex import blocks, farend, ffe, zq

ROOT = blocks.ROOT
UI = blocks.UI
WORD = blocks.WORD

RAMP_SECONDS = 1e-3
RAMP_TEMPERATURES = (-20.0, 105.0)
RAMP_SUPPLIES = (1.71, 1.89)
RAMP_BITS = 2_000_000
LOCK_LIMIT_SECONDS = 100e-6
SETTLE_AFTER_LOCK = 2e-6
SEED = 31

# Comparator input noise, assumed, since the comparator bench is a noiseless transient
COMPARATOR_NOISE_VOLT_RMS = 0.5e-3

SOURCES = ["rtl/jurtex_regs.sv", "rtl/jurtex_prbs.sv", "rtl/jurtex_ffe.sv", "rtl/jurtex_seq.sv",
           "rtl/jurtex_zcal.sv", "rtl/jurtex_logic.sv"]
TOPLEVEL = "jurtex_logic"
TEST_MODULE = "model_loop"


class RampError(Exception):
    pass


def report(line):
    print(line, flush=True)


def assumptions():
    return (farend.assumptions() + f"; assumed comparator input noise {COMPARATOR_NOISE_VOLT_RMS * 1e3:g} mV rms "
            "per decision")


# Conditions over time


@dataclass
class Conditions:
    """Temperature and supply: held at hold until start, then ramped over RAMP_SECONDS, then held"""

    hold_temp: float
    hold_vdd: float
    start: float = math.inf

    def at(self, when):
        when = np.asarray(when, dtype=float)
        share = np.clip((when - self.start) / RAMP_SECONDS, 0.0, 1.0)
        ramping = when >= self.start
        temp = np.where(ramping, RAMP_TEMPERATURES[0] + share * np.diff(RAMP_TEMPERATURES)[0], self.hold_temp)
        vdd = np.where(ramping, RAMP_SUPPLIES[0] + share * np.diff(RAMP_SUPPLIES)[0], self.hold_vdd)
        return temp, vdd


# Loop set-up handed to the simulator and its results


@dataclass
class LoopSetup:
    """What the cocotb test needs: the replica tables, the comparator offset and the conditions"""

    leg_a: list
    leg_b: list
    leg_c: list
    offset_volt: float
    noise_volt: float
    corner_temp: float
    corner_vdd: float
    seed: int = SEED

    @classmethod
    def from_blocks(cls, parts):
        return cls(parts.replica.leg_a.tolist(), parts.replica.leg_b.tolist(), parts.replica.leg_c.tolist(),
                   parts.offset_volt,
                   COMPARATOR_NOISE_VOLT_RMS, parts.temp, parts.vdd)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self)))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def replica_table(self):
        return blocks.ReplicaTable(np.array(self.leg_a), np.array(self.leg_b), np.array(self.leg_c), "loop set-up")


class Replica(zq.Replica):
    """The calibration replica with leg B's own table, so that a leg B unlike leg A shows"""

    def __init__(self, leg_b, **settings):
        super().__init__(**settings)
        self.leg_b = leg_b

    def sense(self, rep_pu_code, rep_pd_code, rep_pu_en, rep_pd_en,
              rep_pu_plus=0, rep_pu_minus=0, rep_pd_plus=0, rep_pd_minus=0, time=0.0):
        if not rep_pd_en or rep_pu_en:
            return super().sense(rep_pu_code, rep_pd_code, rep_pu_en, rep_pd_en,
                                 rep_pu_plus, rep_pu_minus, rep_pd_plus, rep_pd_minus, time)
        if self.scale != 1.0:
            raise RampError("the model's replica takes its temperature and supply from its tables, not a scale")
        vdd = self.vdd(time) if callable(self.vdd) else self.vdd
        leg_b = self.leg_b(time)[int(rep_pu_code)]
        leg_c = self.pull_down_ohm(rep_pd_code, rep_pd_plus, rep_pd_minus, time)
        return vdd * leg_c / (leg_b + leg_c)


@dataclass
class LoopResult:
    """Times in seconds from the start of the simulation"""

    lock_time: float
    corner_codes: list
    ramp_locked: bool
    ramp_start: float
    ramp_stop: float
    codes: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @classmethod
    def load(cls, path):
        if not Path(path).exists():
            raise RampError(f"the loop simulation wrote no results to {path}")
        return cls(**json.loads(Path(path).read_text()))

    def code_at(self, when):
        """Applied pull-up and pull-down codes at each time"""
        if not self.codes:
            raise RampError("the loop recorded no codes")
        table = np.array(self.codes, dtype=float)
        index = np.searchsorted(table[:, 0], np.asarray(when), side="right") - 1
        if np.any(index < 0):
            raise RampError("a time lies before the first recorded code")
        return table[index, 1].astype(int), table[index, 2].astype(int)


def run_loop(parts, folder, with_ramp=True):
    """Lock at the corner, then lock at the ramp's start and track over the ramp, RTL in Icarus

    Without the ramp only the lock at the corner runs, for its time and codes.
    """
    from cocotb_tools.runner import get_runner

    missing = [source for source in SOURCES if not (ROOT / source).exists()]
    if missing:
        raise RampError(f"the logic is missing {', '.join(missing)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup_path = folder / "loop_setup.json"
    results_path = folder / "loop_results.json"
    results_path.unlink(missing_ok=True)
    LoopSetup.from_blocks(parts).save(setup_path)

    report(f"ramp: building {TOPLEVEL} with Icarus")
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOPLEVEL,
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    report("ramp: running the logic on the model" + " over the ramp" * with_ramp)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    for path in (ROOT / "tb", ROOT / "model"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim", test_dir=folder,
                seed=SEED, log_file=folder / "loop.log",
                extra_env={"MODEL_LOOP_SETUP": str(setup_path), "MODEL_LOOP_RESULTS": str(results_path),
                           "MODEL_LOOP_RAMP": "1" if with_ramp else "0",
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT / "model"),
                                                          os.environ.get("PYTHONPATH", "")])})
    result = LoopResult.load(results_path)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report(f"ramp: logic done, {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f} CPU s")
    return result


# Output resistance over the ramp


@dataclass
class RampResistance:
    low: float
    high: float
    where_low: str
    where_high: str


def ramp_resistance(result, legs, samples=20001):
    """Lowest and highest side resistance of both directions over the ramp, at every code change too"""
    times = np.linspace(result.ramp_start, result.ramp_stop, samples)
    changes = np.array([row[0] for row in result.codes if result.ramp_start < row[0] < result.ramp_stop])
    times = np.sort(np.concatenate((times, changes, changes - 1e-12)))
    conditions = Conditions(*RAMP_TEMPERATURES[:1], *RAMP_SUPPLIES[:1], start=result.ramp_start)
    temp, vdd = conditions.at(times)
    pu_code, pd_code = result.code_at(times)
    found = []
    for direction, code in (("pu", pu_code), ("pd", pd_code)):
        ohms = legs.ohms(direction, code, temp, vdd)
        for pick in (np.argmin, np.argmax):
            index = int(pick(ohms))
            found.append((float(ohms[index]), f"{direction} code {code[index]} at "
                                              f"{(times[index] - result.ramp_start) * 1e6:.1f} us, "
                                              f"{temp[index]:.1f} C, {vdd[index]:.3f} V"))
    low = min(found[0], found[2])
    high = max(found[1], found[3])
    return RampResistance(low[0], high[0], low[1], high[1])


# Bits over the ramp


def symbols(bits, taps, mode):
    """ffe.symbols for long bit arrays, vectorised"""
    bits = np.asarray(bits, dtype=np.int64)
    if mode == "off":
        return np.where(bits == 1, ffe.CODE_MAX, 0)
    total = np.zeros(bits.size, dtype=np.int64)
    for k in ffe.MODE_CURSORS[mode]:
        tap = taps[k + ffe.PRECURSORS]
        shifted = np.zeros_like(bits)
        if k >= 0:
            shifted[k:] = bits[:bits.size - k]
        else:
            shifted[:k] = bits[-k:]
        total += tap * shifted
    y = np.clip(2 * total - ffe.offset(taps, mode), -ffe.Y_LIMIT, ffe.Y_LIMIT)
    return np.clip(((y + 512) * ffe.CODE_MAX + 512) // 1024, 0, ffe.CODE_MAX)


@dataclass
class RampBits:
    bits: int
    errors: int
    ber_estimate: float
    height: float
    phase: float
    worst_margin: float


PHASE_BITS = 20000
PRE_ROLL = 64


def words_needed(model, judged=RAMP_BITS):
    """Words of 16 symbols that leave judged bits after the pre-roll and the far end's delay"""
    delay = int(round(model.network_delay() / UI))
    return -(-(judged + PRE_ROLL + delay + 2) // ffe.WORD_SYMBOLS)


def ramp_bits(model, result, sent, bits, minimum=RAMP_BITS, seed=SEED):
    """Symbols sent over the ramp for their bits, far end with the assumed noise and jitter

    Symbol i leaves i UI after the ramp's start. The bits judged follow a pre-roll and the far
    end's delay, which are simulated too, and at least minimum of them must be left.
    """
    if not (math.isfinite(result.ramp_start) and result.codes):
        raise RampError("the loop ran no ramp, so there are no bits to send over it")
    sent = np.asarray(sent, dtype=np.int64).ravel()
    bits = np.asarray(bits, dtype=np.int64).ravel()
    if sent.shape != bits.shape:
        raise RampError(f"{sent.size} symbols do not match {bits.size} bits")
    started = time.process_time()
    count = sent.size
    delay = int(round(model.network_delay() / UI))
    if count - PRE_ROLL - delay - 1 < minimum:
        raise RampError(f"{count} symbols leave as few as {count - PRE_ROLL - delay - 1} bits after the "
                        f"{PRE_ROLL}-bit pre-roll and the far end's {delay} UI delay, fewer than {minimum}")

    # Each bit's codes, temperature and supply
    when = result.ramp_start + np.arange(count) * UI
    pu_code, pd_code = result.code_at(when)
    temp, vdd = Conditions(RAMP_TEMPERATURES[0], RAMP_SUPPLIES[0], start=result.ramp_start).at(when)
    levels, ohms = model.levels(sent, pu_code, pd_code, temp, vdd)

    # Pick the sampling instant on the noiseless start of the ramp
    head_bits = min(PHASE_BITS, count)
    head = model.far_end(levels[:head_bits], ohms[:head_bits])
    span = head_bits - PRE_ROLL - delay - 4
    best = None
    for shift in (delay - 1, delay, delay + 1):
        samples = head[PRE_ROLL + shift:PRE_ROLL + shift + span]
        chosen = bits[PRE_ROLL:PRE_ROLL + span]
        heights = samples[chosen == 1].min(axis=0) - samples[chosen == 0].max(axis=0)
        phase = int(np.argmax(heights))
        if best is None or heights[phase] > best[0]:
            best = (float(heights[phase]), shift, phase)
    _, shift, phase = best
    report(f"ramp: sampling {shift} UI and {phase} of {model.phases} steps after each bit starts")

    # Far end at that instant with jitter, then noise
    generator = np.random.default_rng(seed)
    jitter = generator.normal(0.0, farend.JITTER_SECOND_RMS, count)
    clean = model.far_end(levels, ohms, phases=[phase])[:, 0]
    jittered = model.far_end(levels, ohms, phases=[phase], jitter=jitter)[:, 0]
    noise = generator.normal(0.0, farend.NOISE_VOLT_RMS, count)
    judged = slice(PRE_ROLL + shift, count + min(shift, 0))
    received = (jittered + noise)[judged]
    sent_bits = bits[PRE_ROLL:PRE_ROLL + received.size]
    errors = int(np.count_nonzero((received > 0) != (sent_bits == 1)))

    # Estimate the rate from each bit's margin and its noise and jitter sigma
    variance = model.jitter_variance(levels, ohms, farend.JITTER_SECOND_RMS, [phase])[:, 0]
    margin = np.where(sent_bits == 1, 1.0, -1.0) * clean[judged]
    sigma = np.sqrt(farend.NOISE_VOLT_RMS ** 2 + variance[judged])
    ber = ber_estimate(margin, sigma)
    ones = clean[judged][sent_bits == 1]
    zeros = clean[judged][sent_bits == 0]
    report(f"ramp: far end of {count} bits in {time.process_time() - started:.0f} CPU s")
    return RampBits(int(sent_bits.size), errors, ber, float(ones.min() - zeros.max()),
                    phase * model.step, float(margin.min()))


def ber_estimate(margin, sigma):
    """Mean over bits of the Gaussian tail beyond each bit's margin"""
    margin = np.asarray(margin, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if margin.shape != sigma.shape or margin.size == 0:
        raise RampError("the rate estimate needs a sigma for each of one or more margins")
    if not np.all(np.isfinite(margin)) or not np.all(np.isfinite(sigma)) or np.any(sigma <= 0):
        raise RampError("the rate estimate needs finite margins and positive sigmas")
    ratio = margin / sigma

    # Tails beyond 38 sigma are below the smallest double
    near = ratio < 38
    tails = np.array([0.5 * math.erfc(value / math.sqrt(2)) for value in ratio[near]])
    return float(tails.sum() / margin.size)
