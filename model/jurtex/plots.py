"""Datasheet plots"""

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

from jurtex import blocks, farend, ffe, measure, prbs, ramp, rawfile, results, spice

ROOT = spice.ROOT
UI = blocks.UI
MODES = {"8tap": "8-tap", "off": "FFE off"}
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green", "slow_cold": "tab:purple"}

# Bathtub: PRBS31 through the 8-tap FFE at the corner's codes
BATHTUB_BITS = 16384
BATHTUB_PREROLL = 64
TARGET_RATE = 1e-12
RATE_FLOOR = 1e-40

# The recomputed eye must match the log to its printed digits
HEIGHT_TOLERANCE_MV = 0.051
WIDTH_TOLERANCE_UI = 0.0006

# The 3 Gb/s eye is held to its figure lines, printed to two and four decimals
HEIGHT_FIGURE_TOLERANCE_MV = 0.0051
WIDTH_FIGURE_TOLERANCE_UI = 0.00006

# The rebuilt model's PRBS7 eye, as the model bench prints it, must match the run's
MODEL_EYE_BITS = 64 + 127 + 1
MODEL_TOLERANCE_MV = 0.011


class PlotError(Exception):
    pass


def report(line):
    print(line, flush=True)


# Bathtub measurement


def bathtub(margins, sigmas):
    """Error rate estimate at each sampling position: the mean Gaussian tail of every bit's margin

    margins[bit, position] is the noiseless distance from the decision threshold, positive when
    the bit is received right; sigmas holds the rms noise at the same samples.
    """
    margins = np.asarray(margins, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if margins.ndim != 2 or margins.shape != sigmas.shape or 0 in margins.shape:
        raise PlotError(f"margins {margins.shape} and sigmas {sigmas.shape} must be one equal 2-D shape")
    try:
        return np.array([ramp.ber_estimate(margins[:, column], sigmas[:, column])
                         for column in range(margins.shape[1])])
    except ramp.RampError as error:
        raise PlotError(str(error)) from None


def opening(positions, rates, target=TARGET_RATE):
    """Width of the bathtub at the target rate, around its lowest point

    The edges are interpolated in the logarithm of the rate. The scan must reach past the
    target on both sides, or the width is unknown.
    """
    positions = np.asarray(positions, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if positions.ndim != 1 or positions.shape != rates.shape or positions.size < 3:
        raise PlotError("a bathtub needs one rate at each of three or more positions")
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(rates))):
        raise PlotError("a bathtub position or rate is not finite")
    if np.any(np.diff(positions) <= 0):
        raise PlotError("bathtub positions must increase")
    if np.any((rates < 0) | (rates > 1)):
        raise PlotError("a bathtub rate lies outside 0 to 1")
    if not (0 < target < 1):
        raise PlotError(f"target rate {target!r} lies outside 0 to 1")

    # Start from the lowest rate
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    logs = np.log10(np.maximum(rates, sys.float_info.min))
    level = math.log10(target)

    # Walk out each way to the first rate above the target
    edges = []
    for step in (-1, 1):
        inside = best
        while 0 <= inside + step < rates.size and rates[inside + step] <= target:
            inside += step
        outside = inside + step
        if not 0 <= outside < rates.size:
            raise PlotError("the bathtub scan ends before the rate rises past the target")
        share = (level - logs[inside]) / (logs[outside] - logs[inside])
        edges.append(positions[inside] + share * (positions[outside] - positions[inside]))
    return float(edges[1] - edges[0])


# Pictures


def save(figure, path):
    """Write the figure as a PNG of at most 64 colours, to keep it small"""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=64)
    picture.save(path, format="PNG", optimize=True)


# Corners of a sign-off run


def bench_corners(run, bench):
    """Corners that the locked rows of a bench name, in the lock's order"""
    specs, corners = results.run_limits(run)
    return results.bench_corners(specs, corners, bench)


def corners_with_figures(run, bench):
    """Corners at which the bench printed figures, and those at which it stopped, with its error line"""
    drawn, stopped = [], {}
    for corner in bench_corners(run, bench):
        line = results.stop_line(Path(run) / "spec" / bench / corner, bench)
        if line:
            report(f"plots: {bench} at {corner}: nothing to draw, the bench stopped before it printed a figure: "
                   f"{line}")
            stopped[corner] = line
        else:
            drawn.append(corner)
    if not drawn:
        raise PlotError(f"the {bench} bench printed figures at none of its corners")
    return drawn, stopped


def colour(corner):
    if corner not in COLOURS:
        raise PlotError(f"the plots have no colour for the corner {corner}")
    return COLOURS[corner]


def stopped_note(stopped):
    """A line for a plot's title on the corners left out"""
    if not stopped:
        return ""
    return f"\nnot drawn at {' and '.join(stopped)}, where the bench stopped before it measured"


# Lane eyes from a sign-off run


def load_bench(name, path):
    """A bench's own module, so that a plot folds exactly what the bench measured"""
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def lane_bench():
    return load_bench("lane_bench", ROOT / "benches" / "lane.py")


def lane3g_bench():
    """The 3 Gb/s lane bench, whose module carries its plan and the lane bench's analysis as lane"""
    return load_bench("lane3g_bench", ROOT / "benches" / "lane3g.py")


def lane_eyes(run):
    """Far end, bit 0's start and eye of both modes at each corner with figures, checked against the lane's log

    Also gives the corners at which the bench stopped, with its error line.
    """
    lane = lane_bench()
    bits = prbs.prbs7(lane.word_count() * lane.WORD_BITS + 1)
    corners, stopped = corners_with_figures(run, "lane")
    eyes = {}
    for corner in corners:
        folder = Path(run) / "spec" / "lane" / corner
        logged = results.lane_figures(folder)
        vdd = spice.corners()[corner]["vdd"]
        for mode in MODES:
            raw = folder / mode / "lane.raw"
            if not raw.is_file():
                raise PlotError(f"{raw} is missing")
            try:
                t, far, start, eye, *_ = lane.analyse(mode, raw, bits, vdd)
            except lane.LaneError as error:
                raise PlotError(f"{raw}: {error}") from None
            expected = logged["modes"][mode]
            if (eye.errors != expected["errors"] or eye.bits != expected["bits"]
                    or abs(eye.height * 1e3 - expected["height_mv"]) > HEIGHT_TOLERANCE_MV
                    or abs(eye.width_ui - expected["width_ui"]) > WIDTH_TOLERANCE_UI):
                raise PlotError(f"{raw} gives {eye.errors} errors and {eye.height * 1e3:.1f} mV by "
                                f"{eye.width_ui:.3f} UI, where its log printed {expected}")
            report(f"plots: {corner} {mode}: {eye.errors} errors in {eye.bits} bits, "
                   f"eye {eye.height * 1e3:.1f} mV by {eye.width_ui:.2f} UI")
            eyes[corner, mode] = (t, far, start, eye)
    return eyes, stopped


def lane3g_eye(bench, folder, corner):
    """Far end, bit 0's start and 8-tap eye of one 3 Gb/s corner, checked against its log"""
    folder = Path(folder)
    logged = results.lane3g_figures(folder)
    raw = folder / "8tap" / "lane.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing")

    # Fold the bits and plan of the bench's 8-tap run
    plan = bench.EQUALISED
    bits = prbs.prbs7(plan.words * plan.rate.word_bits + 1)
    vdd = spice.corners()[corner]["vdd"]
    try:
        t, far, start, eye, *_ = bench.lane.analyse("8tap", raw, bits, vdd, plan)
    except bench.lane.LaneError as error:
        raise PlotError(f"{raw}: {error}") from None
    if (eye.errors != logged["bit_errors"] or eye.bits != logged["bits_compared"]
            or abs(eye.height * 1e3 - logged["eye_height_mv"]) > HEIGHT_FIGURE_TOLERANCE_MV
            or abs(eye.width_ui - logged["eye_width_ui"]) > WIDTH_FIGURE_TOLERANCE_UI):
        raise PlotError(f"{raw} gives {eye.errors} errors in {eye.bits} bits and {eye.height * 1e3:.2f} mV by "
                        f"{eye.width_ui:.4f} UI, where its log printed {logged['bit_errors']:.0f} in "
                        f"{logged['bits_compared']:.0f} and {logged['eye_height_mv']:.2f} mV by "
                        f"{logged['eye_width_ui']:.4f} UI")
    report(f"plots: 3 Gb/s {corner}: {eye.errors} errors in {eye.bits} bits, "
           f"eye {eye.height * 1e3:.2f} mV by {eye.width_ui:.4f} UI")
    return t, far, start, eye


def lane3g_eyes(run):
    """The 8-tap eye of the 3 Gb/s lane at each corner with figures, its unit interval and the corners that stopped"""
    bench = lane3g_bench()
    corners, stopped = corners_with_figures(run, "lane3g")
    eyes = {(corner, "8tap"): lane3g_eye(bench, Path(run) / "spec" / "lane3g" / corner, corner)
            for corner in corners}
    return eyes, bench.EQUALISED.ui, stopped


def fold(t, v, t0, ui, bits):
    """Two-UI traces, one centred on each measured bit's sampling instant"""
    traces = []
    for k in range(bits):
        begin = t0 + k * ui
        inside = (t > begin) & (t < begin + 2 * ui)
        times = np.concatenate(([begin], t[inside], [begin + 2 * ui]))
        traces.append(np.column_stack(((times - begin) / ui, np.interp(times, t, v) * 1e3)))
    return traces


def eye_scale(traces):
    """One vertical scale for a mode at every corner, 1.1 times the largest magnitude of any trace"""
    peaks = np.array([np.abs(trace[:, 1]).max() for trace in traces if len(trace)])
    if not peaks.size or not np.all(np.isfinite(peaks)) or peaks.max() <= 0:
        raise PlotError("the eye traces are empty, not finite or all zero")
    return -1.1 * peaks.max(), 1.1 * peaks.max()


def plot_eyes(eyes, source, name, path, ui=UI, rate="", stopped=None):
    """Eyes at each corner that eyes holds, a row for each mode, on one scale for each mode

    stopped names the corners left out, for the title.
    """
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    modes = {mode: label for mode, label in MODES.items() if any(key[1] == mode for key in eyes)}
    corners = list(dict.fromkeys(corner for corner, _ in eyes))
    missing = [(corner, mode) for corner in corners for mode in modes if (corner, mode) not in eyes]
    if not eyes or missing:
        raise PlotError(f"no eye to draw at {missing}" if missing else "no eye to draw")
    figure = Figure(figsize=(3.0 * max(len(corners), 3), 0.6 + 2.3 * len(modes)), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(modes), len(corners), sharex=True, squeeze=False)
    folded = {}
    for (corner, mode), (t, far, start, eye) in eyes.items():
        folded[corner, mode] = fold(t, far, start + eye.phase - ui, ui, eye.bits)
    limits = {mode: eye_scale([trace for corner in corners for trace in folded[corner, mode]]) for mode in modes}
    for row, (mode, label) in enumerate(modes.items()):
        for column, corner in enumerate(corners):
            eye = eyes[corner, mode][3]
            traces = folded[corner, mode]
            panel = axes[row, column]
            panel.add_collection(LineCollection(traces, linewidths=0.4, colors=colour(corner)))
            panel.axvline(1.0, color="gray", linewidth=0.5, linestyle=":")
            panel.axhline(0.0, color="gray", linewidth=0.5)
            panel.set_xlim(0, 2)
            panel.set_ylim(*limits[mode])
            panel.set_title(f"{corner}, {label}: {eye.height * 1e3:.1f} mV, {eye.width_ui:.2f} UI, "
                            f"{eye.errors} errors", fontsize=8)
            panel.tick_params(labelsize=7)
            if row == len(modes) - 1:
                panel.set_xlabel("time (UI)", fontsize=8)
            if column == 0:
                panel.set_ylabel("far end (mVppd)", fontsize=8)
    bits = next(iter(eyes.values()))[3].bits
    note = stopped_note(stopped)
    figure.suptitle(f"Far-end eyes{rate}, {bits} bits of PRBS7 each, {source}, {name}{note}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# Bathtub from the model


def corner_codes(run, corner):
    """Codes that the logic locked on in the run's model bench at the corner"""
    result = ramp.LoopResult.load(Path(run) / "spec" / "model" / corner / "loop" / "loop_results.json")
    if not math.isfinite(result.lock_time):
        raise PlotError(f"the logic did not lock at {corner} in the run's model bench")
    return [int(code) for code in result.corner_codes]


def model_setting(run, corner, folder):
    """Block benches on the run's own header and cells of its model bench at the corner"""
    source = Path(run) / "spec" / "model" / corner
    entry = spice.corners()[corner]
    return blocks.Setting(corner, Path(folder) / corner, source / "header.spice", [source / "cells.spice"],
                          float(entry["vdd"]), float(entry["temp"]))


def check_model(model, codes, run, corner):
    """The rebuilt model must give the run's own model eye, or the bathtub is not the run's"""
    logged = results.model_figures(Path(run) / "spec" / "model" / corner)["model_eye_height_mv"]
    eye, _, _ = model.eye(prbs.prbs7(MODEL_EYE_BITS), "8tap", *codes)
    report(f"plots: {corner}: rebuilt model eye {eye.height * 1e3:.2f} mV, the run's {logged:.2f} mV")
    if abs(eye.height * 1e3 - logged) > MODEL_TOLERANCE_MV:
        raise PlotError(f"the rebuilt model's eye at {corner} is {eye.height * 1e3:.2f} mV, not the run's "
                        f"{logged:.2f} mV")


def model_bathtub(model, codes, count=BATHTUB_BITS, preroll=BATHTUB_PREROLL):
    """Positions in UI, error rate estimates and noiseless heights over three UI around the far-end delay"""
    delay = int(round(model.network_delay() / UI))
    total = count + preroll + delay + 2
    bits = np.array(prbs.prbs31(total + 1), dtype=np.int64)[:total]
    symbols = ramp.symbols(bits, ffe.quantise(ffe.TEST_TAPS), "8tap")
    levels, ohms = model.levels(symbols, *codes)
    samples = model.far_end(levels, ohms)
    variance = model.jitter_variance(levels, ohms, farend.JITTER_SECOND_RMS, range(model.phases))
    sent = np.where(bits[preroll:preroll + count] == 1, 1.0, -1.0)

    # Lay the three UI of sampling positions side by side
    margins, sigmas, positions = [], [], []
    for shift in (delay - 1, delay, delay + 1):
        rows = slice(preroll + shift, preroll + shift + count)
        margins.append(sent[:, None] * samples[rows])
        sigmas.append(np.sqrt(farend.NOISE_VOLT_RMS ** 2 + variance[rows]))
        positions.append(shift + np.arange(model.phases) / model.phases)
    margins = np.hstack(margins)
    positions = np.concatenate(positions)
    rates = bathtub(margins, np.hstack(sigmas))
    ones = sent > 0
    heights = margins[ones].min(axis=0) + margins[~ones].min(axis=0)
    return positions, rates, heights


def plot_bathtub(curves, source, name, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 3.8), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for corner, (positions, rates, heights, width) in curves.items():
        centre = positions[int(np.argmax(heights))]
        axes.semilogy(positions - centre, np.maximum(rates, RATE_FLOOR), color=colour(corner),
                      label=f"{corner}: {width:.2f} UI at {TARGET_RATE:g}")
    axes.axhline(TARGET_RATE, color="gray", linewidth=0.6, linestyle=":")
    axes.set_xlim(-1.0, 1.0)
    axes.set_ylim(RATE_FLOOR / 10, 1.0)
    axes.set_xlabel("sampling time from the phase of the largest noiseless height (UI)", fontsize=8)
    axes.set_ylabel(f"bit error rate estimate (floor {RATE_FLOOR:g})", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Bathtub, model, 8-tap, {BATHTUB_BITS} bits of PRBS31, "
                   f"{farend.NOISE_VOLT_RMS * 1e3:g} mV rms noise, {farend.JITTER_SECOND_RMS * 1e12:g} ps rms "
                   f"jitter (assumed)\n{source}, {name}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# Calibration codes over the ramp


def plot_codes(loops, name, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 3.6), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for corner, loop in loops.items():
        times = np.linspace(loop.ramp_start, loop.ramp_stop, 4001)
        pull_up, pull_down = loop.code_at(times)
        micro = (times - loop.ramp_start) * 1e6
        axes.step(micro, pull_up, where="post", color=colour(corner), label=f"{corner} pull-up")
        axes.step(micro, pull_down, where="post", color=colour(corner), linestyle="--",
                  label=f"{corner} pull-down")
    axes.set_xlim(0, ramp.RAMP_SECONDS * 1e6)
    axes.set_ylim(-0.5, 15.5)
    axes.set_yticks(range(0, 16, 3))
    axes.set_xlabel(f"time from the ramp's start (µs), {ramp.RAMP_TEMPERATURES[0]:g} to "
                    f"{ramp.RAMP_TEMPERATURES[1]:g} °C and {ramp.RAMP_SUPPLIES[0]:g} to "
                    f"{ramp.RAMP_SUPPLIES[1]:g} V", fontsize=8)
    axes.set_ylabel("applied code", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.set_title(f"Calibration codes over the 1 ms ramp, model with the logic in Icarus, {name}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# Tap training at 3 Gb/s


TRAINING_KEYS = ("pre", "post", "cursors_v", "offset_v", "residual_v", "trained_steps", "model_cursors",
                 "model_span", "model_steps")


def load_training(path):
    """The lane3g bench's estimate, the model's pulse cursors and both sets of taps from one corner"""
    import json

    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path} can't be read: {error}") from None
    missing = [key for key in TRAINING_KEYS if key not in record]
    if missing:
        raise PlotError(f"{path} holds no {', '.join(missing)}")
    cursors = np.asarray(record["cursors_v"], dtype=float)
    model = np.asarray(record["model_cursors"], dtype=float)
    if cursors.size != record["pre"] + record["post"] + 1 or model.size != 2 * record["model_span"] + 1:
        raise PlotError(f"{path} holds cursor lists of the wrong length")
    if not (np.all(np.isfinite(cursors)) and np.all(np.isfinite(model))) or cursors[record["pre"]] <= 0:
        raise PlotError(f"{path} holds non-finite cursors or a main cursor that is not positive")
    if len(record["trained_steps"]) != ffe.TAP_COUNT or len(record["model_steps"]) != ffe.TAP_COUNT:
        raise PlotError(f"{path} holds no {ffe.TAP_COUNT} taps")
    return record


def plot_training(records, name, path, stopped=None):
    """Estimated cursors against the model's AC-run pulse, each relative to its main cursor, and the taps"""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7.2, 3.4), dpi=80)
    FigureCanvasAgg(figure)
    pulse_axes, tap_axes = figure.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    width = 0.8 / max(len(records), 1)
    for number, (corner, record) in enumerate(records.items()):
        shade = colour(corner)

        # Draw the model's pulse and the estimate
        span = record["model_span"]
        model = np.asarray(record["model_cursors"])
        lags = np.arange(-span, span + 1)
        shown = (lags >= -record["pre"]) & (lags <= record["post"])
        pulse_axes.plot(lags[shown], model[shown] / model[span], color=shade, linewidth=1,
                        label=f"{corner} model, AC run")
        cursors = np.asarray(record["cursors_v"])
        main = cursors[record["pre"]]
        pulse_axes.plot(np.arange(-record["pre"], record["post"] + 1), cursors / main, "o", color=shade,
                        markersize=2.5, label=f"{corner} estimate, h0 {main * 1e3:.0f} mV, "
                                              f"residual {record['residual_v'] * 1e3:.1f} mV")

        # Draw both sets of taps
        places = np.arange(ffe.TAP_COUNT) + (number - (len(records) - 1) / 2) * width
        tap_axes.bar(places, np.asarray(record["trained_steps"]) / 512, width, color=shade,
                     label=f"{corner} trained")
        tap_axes.plot(places, np.asarray(record["model_steps"]) / 512, "_", color="black", markersize=6,
                      label="model's pulse" if number == 0 else None)
    pulse_axes.axhline(0, color="grey", linewidth=0.5)
    pulse_axes.set_xlabel("cursor (UI)", fontsize=8)
    pulse_axes.set_ylabel("relative to the main cursor", fontsize=8)
    pulse_axes.legend(fontsize=6)
    tap_axes.axhline(0, color="grey", linewidth=0.5)
    tap_axes.set_xticks(range(ffe.TAP_COUNT), [f"c{k}" for k in range(-1, ffe.TAP_COUNT - 1)])
    tap_axes.set_ylabel("tap", fontsize=8)
    tap_axes.legend(fontsize=6)
    for axes in (pulse_axes, tap_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    note = stopped_note(stopped)
    figure.suptitle(f"3 Gb/s tap training on transistors, 14 dB channel, {name}{note}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# Command line


def training_command(args):
    corners, stopped = corners_with_figures(args.run, "lane3g")
    records = {}
    for corner in corners:
        record = load_training(Path(args.run) / "spec" / "lane3g" / corner / "training.json")
        report(f"plots: {corner}: main cursor {record['cursors_v'][record['pre']] * 1e3:.1f} mV, "
               f"taps {' '.join(f'{step:+d}' for step in record['trained_steps'])} (/512)")
        records[corner] = record
    plot_training(records, args.name, args.output, stopped)


def eyes_command(args):
    eyes, stopped = lane_eyes(args.run)
    plot_eyes(eyes, results.source_label("lane", Path(args.run)), args.name, args.output, stopped=stopped)


def eyes3g_command(args):
    eyes, ui, stopped = lane3g_eyes(args.run)
    plot_eyes(eyes, results.source_label("lane3g", Path(args.run)), args.name, args.output, ui,
              " at 3 Gb/s, 8-tap on the trained taps", stopped)


def bathtub_command(args):
    curves = {}
    for corner in bench_corners(args.run, "model"):
        codes = corner_codes(args.run, corner)
        parts = blocks.characterise(model_setting(args.run, corner, args.folder))
        model = farend.Model.from_blocks(parts)
        check_model(model, codes, args.run, corner)
        positions, rates, heights = model_bathtub(model, codes)
        width = opening(positions, rates)
        report(f"plots: {corner} at codes {codes[0]} and {codes[1]}: noiseless eye {heights.max() * 1e3:.1f} mV, "
               f"lowest rate estimate {rates.min():.3g}, {width:.3f} UI at {TARGET_RATE:g}")
        print(f"bathtub_width_ui_{corner} = {width:.4f}")
        curves[corner] = (positions, rates, heights, width)
    report(f"plots: {farend.assumptions()}")
    plot_bathtub(curves, results.source_label("model", Path(args.run)), args.name, args.output)


def codes_command(args):
    loops = {}
    for corner in bench_corners(args.run, "model"):
        loop = ramp.LoopResult.load(Path(args.run) / "spec" / "model" / corner / "loop" / "loop_results.json")
        if not (math.isfinite(loop.ramp_start) and loop.codes):
            raise PlotError(f"the run's model bench at {corner} ran no ramp")
        start = loop.code_at(loop.ramp_start)
        stop = loop.code_at(loop.ramp_stop)
        report(f"plots: {corner}: codes {int(start[0])} and {int(start[1])} at the ramp's start, "
               f"{int(stop[0])} and {int(stop[1])} at its end")
        loops[corner] = loop
    plot_codes(loops, args.name, args.output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("plot", choices=["eyes", "eyes3g", "bathtub", "codes", "training"])
    parser.add_argument("--run", required=True, type=Path, help="sign-off output folder of the lane")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet gives it")
    parser.add_argument("--output", required=True, type=Path, help="PNG to write")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "datasheet" / "model",
                        help="where the bathtub's block benches run")
    args = parser.parse_args(argv)
    commands = {"eyes": eyes_command, "eyes3g": eyes3g_command, "bathtub": bathtub_command,
                "codes": codes_command, "training": training_command}
    try:
        commands[args.plot](args)
    except (PlotError, results.ResultsError, ramp.RampError, blocks.BenchError, farend.ModelError,
            measure.MeasureError, rawfile.RawFileError, OSError) as error:
        report(f"plots: failed: {error}")
        return 1
    report(f"plots: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
