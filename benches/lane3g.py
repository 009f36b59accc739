#!/usr/bin/env python3
"""3 Gb/s lane bench"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from jurtex import (blocks, channel, estimate, farend, launch, measure, prbs, ramp, rates, rawfile,  # noqa: E402
                    solver, spice, symstream)

RATE = rates.RATE_3G

# Training: 4 words of pre-roll, then 4 words (96 samples) for the 44 unknowns, then a trailing word
TRAINING = lane.Plan(RATE, measured_bits=4 * RATE.word_bits)

# 8-tap run: 4 words of pre-roll, 127 measured bits in 6 words, a trailing word
EQUALISED = lane.Plan(RATE)

# Words of the logic's stream, enough for the idle words before PRBS7 and the longer run
STREAM_WORDS = 32

# Far-end samples a UI for the phase search, and the delays in UI searched from the record's start
SAMPLES_PER_UI = 16
RECORD_LEAD_UI = 4
DELAY_SEARCH = (0, 16)

# Printed names of the taps c-1 .. c6, in register steps of 1/512
TAP_NAMES = ["pre", "main"] + [f"post{k}" for k in range(1, 7)]


def report(line):
    lane.report(line)


def setting():
    parser = argparse.ArgumentParser(description="Train the 3 Gb/s lane's taps on transistors, then run PRBS7 on them")
    parser.add_argument("--corner", default=lane.os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", help="write the 8-tap far-end eye to this PNG")
    parser.add_argument("--folder", type=Path, help="run folder when run by hand (default build/lane3g/CORNER)")
    return lane.run_setting(parser.parse_args(), "lane3g")


def stream_words(stream, first, plan, mode):
    """The words of a run: the word before PRBS7's first, then the plan's words"""
    chosen = stream.words[first - 1:first + plan.words]
    if first < 1 or len(chosen) != plan.words + 1:
        raise lane.LaneError(f"the {mode} stream holds no {plan.words} words after word {first}")
    return chosen


def far_record(raw_path, bits, vdd):
    """The training run's far end on an even grid from a few UI before bit 0 arrives"""
    vectors = rawfile.read(raw_path)
    t = vectors["time"]
    # Start the record before bit 0's far-end edge, found from the pads' own eye
    start = lane.pad_start(t, vectors, bits, TRAINING) + channel.phase_delay(lane.CHANNEL) - RECORD_LEAD_UI * RATE.ui
    step = RATE.ui / SAMPLES_PER_UI
    count = int((t[-1] - start) / step)
    if count < SAMPLES_PER_UI * (TRAINING.measured_bits + estimate.POST):
        raise lane.LaneError(f"the training run ends {(t[-1] - start) * 1e9:.2f} ns after the far-end record starts, "
                             "too soon for the estimate")
    grid = start + step * np.arange(count)
    far = vectors["v(rxp)"] - vectors["v(rxn)"]
    return start, np.interp(grid, t, far)


def train(raw_path, bits, vdd):
    """Cursors h[-2] .. h[40] by least squares at the phase of the largest main cursor, and the solver's taps"""
    start, waveform = far_record(raw_path, bits, vdd)
    sent = bits[:TRAINING.words * RATE.word_bits]
    phase = estimate.pick_phase(waveform, SAMPLES_PER_UI, sent, DELAY_SEARCH)
    fit = phase.estimate
    report("lane3g: main cursor by sampling offset, mV: "
           + " ".join(f"{offset}:{value * 1e3:.1f}" for offset, value in sorted(phase.main_cursors.items())))
    report(f"lane3g: estimate at offset {phase.offset} of {SAMPLES_PER_UI} and delay {fit.delay} UI, "
           f"{fit.rows} samples for {fit.pre + fit.post + 2} unknowns; main cursor {fit.main() * 1e3:.2f} mV, "
           f"h-1 {fit.cursor(-1) * 1e3:+.2f} mV, h1 {fit.cursor(1) * 1e3:+.2f} mV, "
           f"offset {fit.offset * 1e3:+.2f} mV, rms residual {fit.residual * 1e3:.3f} mV")
    solution = estimate.taps(fit)
    report(f"lane3g: trained {solver.describe(solution)}")
    sampled = start + (phase.offset / SAMPLES_PER_UI + fit.delay) * RATE.ui
    return phase, solution, sampled


def save_training(path, phase, solution, model_solution, corner):
    """The estimate, the model's pulse cursors and both sets of taps, for the training plot"""
    fit = phase.estimate
    record = {"corner": corner, "bit_rate": RATE.bit_rate, "pre": fit.pre, "post": fit.post,
              "cursors_v": fit.cursors.tolist(), "offset_v": fit.offset, "residual_v": fit.residual,
              "rows": fit.rows, "delay_ui": fit.delay, "sampling_offset": phase.offset,
              "samples_per_ui": SAMPLES_PER_UI, "trained_steps": list(solution.steps),
              "model_cursors": model_solution.cursors.tolist(), "model_span": model_solution.span,
              "model_steps": list(model_solution.steps)}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def main():
    args, folder, header, netlists, vdd, temp = setting()

    # Launch sym as the routed logic does at this corner
    delays = launch.delays(args.corner)
    report(f"lane3g: sym clock-to-output {delays['fall'] * 1e9:.4f} ns from the falling edge and "
           f"{delays['rise'] * 1e9:.4f} ns from the rising edge, timed on the routed logic of "
           f"{launch.origin()}")

    # Codes on the model's blocks at this corner, and the framing of the launch
    model_setting, parts, pu_code, pd_code = lane.codes_at_corner(args.corner, folder, RATE)
    codes = (pu_code, pd_code)
    found = lane.framing_at_corner(args.corner, folder, RATE, EQUALISED.stop_time())

    # The logic's FFE-off stream at 3 Gb/s
    image = symstream.build(folder / "logic")
    off = symstream.run(image, "off", STREAM_WORDS, rate3g=True)
    first = symstream.first_word(off)
    report(f"lane3g: logic stream at 3 Gb/s from word {first}")
    bits = prbs.prbs7(EQUALISED.words * RATE.word_bits + 1)
    simulated = 0
    cpu_total = 0.0

    # Train on transistors with the FFE off, then run 8-tap mode on the trained taps
    # The replica's supply run and the four streams' slot run go beside both, since only the
    # model's comparisons after them need their results.
    def side_runs():
        analog = lane.analog_supply(pu_code, pd_code, folder, header, netlists, vdd, temp)
        return analog, lane.model_with_timing(model_setting, parts, found)

    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(side_runs)
        raw_path, cpu_seconds, statistics = lane.simulate(
            "off", stream_words(off, first, TRAINING, "off"), found, delays, codes, folder, header, netlists, vdd,
            temp, plan=TRAINING, name="training", priority=spice.CRITICAL)
        simulated += TRAINING.words * RATE.word_bits
        cpu_total += cpu_seconds
        report(f"lane3g: training: {cpu_seconds:.1f} CPU s of ngspice for {TRAINING.words * RATE.word_bits} bits, "
               f"{statistics.accepted} accepted and {statistics.rejected} rejected time points")
        accepted, rejected = statistics.accepted, statistics.rejected
        phase, solution, _ = train(raw_path, bits, vdd)

        # Write the trained taps through the logic's register port, then run 8-tap mode on them
        equalised = symstream.run(image, "8tap", STREAM_WORDS, schedule=True, taps=solution.steps, rate3g=True)
        schedule = equalised.schedule
        report(f"lane3g: the replica is on for {schedule.pull_up_words} pull-up and {schedule.pull_down_words} "
               f"pull-down words and {schedule.decisions} decisions in {schedule.words} locked words")
        words = stream_words(equalised, first, EQUALISED, "8tap")
        raw_path, cpu_seconds, statistics = lane.simulate("8tap", words, found, delays, codes, folder, header,
                                                          netlists, vdd, temp, plan=EQUALISED,
                                                          priority=spice.CRITICAL)
        simulated += EQUALISED.words * RATE.word_bits
        cpu_total += cpu_seconds
        report(f"lane3g: 8-tap: {cpu_seconds:.1f} CPU s of ngspice for {EQUALISED.words * RATE.word_bits} bits, "
               f"{statistics.accepted} accepted and {statistics.rejected} rejected time points")
        accepted, rejected = accepted + statistics.accepted, rejected + statistics.rejected
        analog, model = side.result()

    # Compare with the model's own training on its pulse
    model_solution = solver.solve(*solver.model_pulse(model, pu_code, pd_code))
    report(f"lane3g: the model's pulse gives {solver.describe(model_solution)}")
    save_training(folder / "training.json", phase, solution, model_solution, args.corner)

    # Far-end eye, energy and the model's eye on the same bits, symbols and codes
    t, far, start, result, energy, _, _, code_bit = lane.analyse("8tap", raw_path, bits, vdd, EQUALISED)
    share = lane.analog_share(analog, schedule, vdd, RATE)
    reference = lane.model_eye(model, bits, words, codes, code_bit, EQUALISED)
    report(f"lane3g: FFE 8tap: {result.errors} errors in {result.bits} bits, "
           f"eye {result.height * 1e3:.1f} mV by {result.width_ui:.3f} UI")
    report(f"lane3g: new codes from bit {code_bit}; model eye {reference.height * 1e3:.1f} mV by "
           f"{reference.width_ui:.3f} UI, {reference.errors} errors in {reference.bits} bits")
    print(f"bit_errors = {result.errors}")
    print(f"bits_compared = {result.bits}")
    print(f"eye_height_mv = {result.height * 1e3:.2f}")
    print(f"eye_width_ui = {result.width_ui:.4f}")
    print(f"energy_data_path_pj_per_bit = {energy:.3f}")
    print(f"energy_replica_comparator_pj_per_bit = {share:.3f}")
    print(f"energy_pj_per_bit = {energy + share:.3f}")
    print(f"model_eye_height_mv = {reference.height * 1e3:.2f}")
    print(f"model_eye_width_ui = {reference.width_ui:.4f}")
    # A closed eye has no height or width to hold the model to, so its rows go unmeasured
    if result.height > 0 and result.width_ui > 0:
        print(f"eye_model_error_pct = {measure.model_error_pct(reference.height, result.height):.2f}")
        print(f"eye_model_width_error_pct = {measure.model_error_pct(reference.width_ui, result.width_ui):.2f}")
    else:
        report("lane3g: the transistors' eye is closed, so the model's height and width errors have no figure")
    for name, step in zip(TAP_NAMES, solution.steps):
        print(f"trained_tap_{name} = {step}")
    print(f"estimate_residual_mv = {phase.estimate.residual * 1e3:.3f}")
    print(f"estimate_main_cursor_mv = {phase.estimate.main() * 1e3:.3f}")
    print(f"cpu_s_per_bit = {spice.per_bit(cpu_total, simulated):.3f}")
    print(f"timepoints_accepted_per_bit = {accepted / simulated:.2f}")
    print(f"timepoints_rejected_per_bit = {rejected / simulated:.2f}")
    if args.plot:
        lane.plot_eye(t, far, start, result, args.plot, args.corner, RATE)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lane.LaneError, lane.framing.FramingError, launch.LaunchError, measure.MeasureError,
            symstream.StreamError, blocks.BenchError,
            farend.ModelError, ramp.RampError, estimate.EstimateError, spice.StatisticsError, RuntimeError,
            OSError, ValueError) as error:
        report(f"lane3g: failed: {error}")
        sys.exit(1)
