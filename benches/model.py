#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import blocks, farend, prbs, ramp, rampwords, rates, solver  # noqa: E402

LOCK_LIMIT_US = ramp.LOCK_LIMIT_SECONDS * 1e6
EYE_BITS = 64 + 127 + 1


def report(line):
    print(line, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Block benches, the logic on the model, and the 1 ms ramp")
    parser.add_argument("--corner", default=None, help="corner when run by hand (default tt)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/model/CORNER)")
    args = parser.parse_args()
    started = time.time()

    # Block benches at this corner and both rates, the four streams' slot runs left for later
    setting = blocks.Setting.from_environment(args.corner, args.folder)
    bare = blocks.characterise_rates(setting, (rates.RATE_2G, rates.RATE_3G), timing=False)

    # The slot runs beside the logic, since the lock and the ramp's resistance need no slot timing
    with ThreadPoolExecutor(max_workers=2) as pool:
        timed = {name: pool.submit(blocks.with_timing, setting, parts) for name, parts in bare.items()}

        # The logic on the model: lock at the corner, then the ramp
        result = ramp.run_loop(bare[rates.RATE_2G.name], setting.folder / "loop")
        if math.isfinite(result.lock_time):
            report(f"model: locked at codes {result.corner_codes[0]} and {result.corner_codes[1]}")
            report(f"lock_time_us = {result.lock_time * 1e6:.3f}")
        else:
            report(f"model: no lock within {LOCK_LIMIT_US:g} us, so the limit is printed")
            report(f"lock_time_us = {LOCK_LIMIT_US:g}")

        # Output resistance over the ramp
        if not math.isfinite(result.ramp_start):
            report("model: the loop ran no ramp")
            return 1
        if not result.ramp_locked:
            report(f"model: no lock within {LOCK_LIMIT_US:g} us at the ramp's start, so the ramp runs on the codes "
                   "that the logic applied")
        if result.errors:
            report(f"model: cal_error over the ramp at {', '.join(f'{t * 1e6:.1f}' for t in result.errors)} us")
        resistance = ramp.ramp_resistance(result, bare[rates.RATE_2G.name].legs)
        report("model: txp and txn are the same legs on the same codes, so one side's pull-up and pull-down "
               "stand for both sides")
        report(f"model: lowest {resistance.low:.2f} ohm, {resistance.where_low}")
        report(f"model: highest {resistance.high:.2f} ohm, {resistance.where_high}")
        report(f"ramp_r_out_ohm = {resistance.low:.3f}")
        report(f"ramp_r_out_ohm = {resistance.high:.3f}")
        report(f"ramp_cal_errors = {len(result.errors)}")
        parts, parts3g = (timed[rate.name].result() for rate in (rates.RATE_2G, rates.RATE_3G))

    # The model at both rates on the slot timing
    for line in parts.summary():
        report(line)
    model = farend.Model.from_blocks(parts)
    model3g = farend.Model.from_blocks(parts3g)
    for line in model.summary():
        report(line)
    for line in parts3g.slots.summary():
        report(line)
    report(f"leg_interpolation_error_pct = {parts.interpolation_pct:.3f}")
    report(f"edge_swing_ratio = {model.edges.swing_ratio:.4f}")
    report(f"slot_spread_ps = {parts.slots.spread() * 1e12:.3f}")
    report(f"slot_spread_3g_ps = {parts3g.slots.spread() * 1e12:.3f}")
    report(f"comparator_offset_mv = {parts.offset_volt * 1e3:.3f}")
    decks = {**parts.cpu_seconds, "slots_3g": parts3g.cpu_seconds["slots"],
             "channel_3g": parts3g.cpu_seconds["channel"]}
    report(f"blocks_cpu_s = {sum(decks.values()):.1f}")

    # DAC levels into the far end's 100 ohm at the codes found
    levels, ohms = model.levels(np.arange(16), *result.corner_codes)
    loaded = levels * 100.0 / (100.0 + 2 * ohms)
    report("model: DAC levels into 100 ohm differential, mV: " + " ".join(f"{level * 1e3:.0f}" for level in loaded))

    # Eye at the corner on the codes found, PRBS7 and the test taps
    if math.isfinite(result.lock_time):
        eye, _, _ = model.eye(prbs.prbs7(EYE_BITS), "8tap", *result.corner_codes)
        report(f"model: PRBS7 8-tap eye at the corner, {eye.bits} bits, {eye.errors} errors")
        report(f"model_eye_height_mv = {eye.height * 1e3:.2f}")
        report(f"model_eye_width_ui = {eye.width_ui:.4f}")

        # Solve taps on each channel's pulse at the corner and each rate, then send PRBS7 through them
        solved = {}
        for rate_parts, rate_model in ((parts, model), (parts3g, model3g)):
            rate = rate_parts.rate
            at = "" if rate == rates.RATE_2G else f" at {rate.bit_rate / 1e9:g} Gb/s"

            # Add the 18 dB channel behind the same source edges, which belong to the driver alone
            ports18, _ = blocks.measure_channel(setting, "18", rate)
            channel18 = farend.Model(rate_parts, farend.Network(ports18), rate_model.edges)
            for variant, channel_model in (("14", rate_model), ("18", channel18)):
                pulse, samples_per_ui = solver.model_pulse(channel_model, *result.corner_codes)
                solution = solver.solve(pulse, samples_per_ui)
                report(f"model: solver over the {variant} dB channel{at}, {solver.describe(solution)}")
                eye, _, _ = channel_model.eye(prbs.prbs7(EYE_BITS), "8tap", *result.corner_codes,
                                              taps=solution.steps)
                report(f"model: solver taps over the {variant} dB channel{at}, {eye.bits} bits, "
                       f"{eye.errors} errors, eye {eye.height * 1e3:.2f} mV by {eye.width_ui:.4f} UI")
                solved[variant, rate.name] = eye
        report(f"eye18_height_mv = {solved['18', rates.RATE_2G.name].height * 1e3:.2f}")
        report(f"eye18_3g_height_mv = {solved['18', rates.RATE_3G.name].height * 1e3:.2f}")
        report(f"eye14_3g_height_mv = {solved['14', rates.RATE_3G.name].height * 1e3:.2f}")

    # The logic's own PRBS31 through its 8-tap FFE, from Verilator, checked against the Python reference
    words = ramp.words_needed(model)
    codes = rampwords.run(setting.folder, words)
    started_check = time.process_time()
    offset, stream = rampwords.align(codes)
    compared = rampwords.check(codes, offset, stream)
    report(f"model: the logic's words start {offset} bits after PRBS31's seed, and all {compared} words equal "
           f"the Python FFE of those bits with the test taps ({time.process_time() - started_check:.1f} CPU s)")
    report(f"ramp_logic_words = {codes.shape[0]}")
    report(f"ramp_compared_words = {compared}")

    # Bits over the ramp with the assumed noise and jitter
    outcome = ramp.ramp_bits(model, result, codes, stream[offset:offset + codes.size])
    report("model: over the ramp the DAC levels and source resistance follow the leg tables at each bit's "
           "temperature, supply and codes; edges, slot timing and the comparator offset stay those of the corner")
    report(f"model: {ramp.assumptions()}")
    report(f"model: {outcome.errors} errors in {outcome.bits} bits of the logic's PRBS31 through its 8-tap FFE "
           f"over the ramp; noiseless eye height {outcome.height * 1e3:.1f} mV, worst bit margin "
           f"{outcome.worst_margin * 1e3:.1f} mV")
    report(f"ramp_bit_errors = {outcome.errors}")
    report(f"ramp_bits = {outcome.bits}")
    report(f"ramp_eye_height_mv = {outcome.height * 1e3:.2f}")
    floor = " (every bit's margin lies beyond 38 sigma)" if outcome.ber_estimate == 0 else ""
    report(f"model: bit error rate estimate {outcome.ber_estimate:.3g}{floor}, from each bit's noiseless margin "
           "against the assumed noise and jitter as Gaussian tails; an estimate, not a count")
    report(f"ber_estimate = {outcome.ber_estimate:.4g}")
    report(f"model_cpu_s = {cpu_seconds():.1f}")
    report(f"model: done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BenchError, farend.ModelError, ramp.RampError, rampwords.WordsError, RuntimeError) as error:
        report(f"model: {error}")
        sys.exit(1)
