#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import channel, ffe, measure, prbs, rawfile, spice  # noqa: E402

UI = 500e-12
PERIOD = 2e-9
WORD = 8e-9
WORD_BITS = 16
PREROLL_WORDS = 4
MEASURED_BITS = 127
TRAILING_WORDS = 1
EDGE = 60e-12
SOURCE_OHMS = 50
RESET_RELEASE = 3e-9
LAUNCH_DELAY = 300e-12
CHANNEL = "14"
MAX_STEP = 20e-12

# Codes found by benches/sst_leg_dc.sp at the typical corner
PU_CODE = 7
PD_CODE = 7

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2"]
LEAF_CELLS = ["clkbuf", "wclkgen", "codereg", "pulsegen", "mux16to4", "mux4",
              "predriver", "sst_leg"]


def report(line):
    """Print whole lines, since the two modes run side by side"""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def first_window():
    """Opening of word 0's select window s0: the fourth ck0 edge after reset release"""
    first_edge = (int(RESET_RELEASE / PERIOD) + 1) * PERIOD
    return first_edge + 3 * PERIOD


def word_count():
    measured_words = -(-MEASURED_BITS // WORD_BITS)
    return PREROLL_WORDS + measured_words + TRAILING_WORDS


def pwl(times_values):
    points = " ".join(f"{t * 1e12:.1f}p {v}" for t, v in times_values)
    return f"PWL({points})"


def step_source(name, node, levels, change_times, vdd):
    """PWL source that holds levels[n] from change_times[n] on, with real edges"""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, when in zip(levels[1:], levels, change_times[1:]):
        if level == previous:
            continue
        points.append((when, previous * vdd))
        points.append((when + 100e-12, level * vdd))
    return f"v{name} {node} 0 {pwl(points)}"


def sym_sources(words, vdd):
    """64 sym sources and the kit buffers that stand in for the logic's output registers"""
    start = first_window()
    lines = []
    for index in range(64):
        group = (index % 16) // 4
        levels = [0]
        times = [0.0]
        for number, word in enumerate(words):
            window = start + number * WORD
            launch = window - 4e-9 if group < 2 else window
            levels.append(word[index])
            times.append(launch + LAUNCH_DELAY)
        lines.append(step_source(f"sym{index}", f"symsrc{index}", levels, times, vdd))
        lines.append(f"xsymbuf{index} symsrc{index} 0 0 vdd_bench vdd_bench sym{index} "
                     f"sky130_fd_sc_hd__buf_2")
    return lines


def code_sources(pu_codes, pd_codes, change_time, vdd):
    """Code inputs, moved once between wclk edges so the code register applies them together"""
    lines = []
    for name, codes in (("pu", pu_codes), ("pd", pd_codes)):
        for bit in range(4):
            levels = [(code >> bit) & 1 for code in codes]
            lines.append(step_source(f"{name}{bit}", f"{name}src{bit}", levels,
                                     [0.0, change_time], vdd))
            lines.append(f"x{name}buf{bit} {name}src{bit} 0 0 vdd_bench vdd_bench "
                         f"{name}_in{bit} sky130_fd_sc_hd__buf_2")
    return lines


def clock_sources(vdd):
    lines = []
    for phase in range(4):
        delay = phase * UI - EDGE / 2 + PERIOD
        width = PERIOD / 2 - EDGE
        lines.append(f"vck{phase * 90} cksrc{phase * 90} 0 PULSE(0 {vdd} {delay * 1e12:.1f}p "
                     f"{EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {width * 1e12:.1f}p "
                     f"{PERIOD * 1e12:.0f}p)")
        lines.append(f"rck{phase * 90} cksrc{phase * 90} ck{phase * 90}_in {SOURCE_OHMS}")
    return lines


def deck(mode, words, pu_codes, pd_codes, code_change, stop, header, netlists, vdd, temp):
    sym_nodes = " ".join(f"sym{index}" for index in range(64))
    lines = [f"Jurtex lane, PRBS7, FFE {mode}"]
    lines += [f".include {header}"]
    if temp is not None:
        lines += [f".temp {temp}"]
    lines += [f".include {path}" for path in netlists]
    lines += [".include bench_cells.spice",
              f".include {ROOT / 'spice' / 'stream.spice'}",
              f".include {ROOT / 'spice' / 'lane.spice'}",
              f".include {channel_netlist()}",
              "",
              "* supplies",
              f"vlane vdd_lane 0 {vdd}",
              f"vbench vdd_bench 0 {vdd}",
              f"vcm rx_cm 0 {vdd / 2}",
              "",
              "* clocks, reset and codes"]
    lines += clock_sources(vdd)
    lines += [step_source("reset", "rstsrc", [0, 1], [0.0, RESET_RELEASE], vdd),
              "xrstbuf rstsrc 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2"]
    lines += code_sources(pu_codes, pd_codes, code_change, vdd)
    lines += ["", "* logic outputs"]
    lines += sym_sources(words, vdd)
    lines += ["", "* lane",
              f"xlane {sym_nodes}",
              "+ ck0_in ck90_in ck180_in ck270_in rst_n",
              "+ pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3",
              "+ wclk txp txn vdd_lane 0 lane",
              "cwclk wclk 0 40f",
              "",
              "* channel and receiver",
              f"xchannel txp txn rxp rxn channel{CHANNEL}",
              "rrxp rxp rx_cm 50",
              "rrxn rxn rx_cm 50",
              "crxp rxp 0 200f",
              "crxn rxn 0 200f",
              "",
              ".save v(rxp) v(rxn) v(txp) v(txn) i(vlane)",
              "* KLU factors this matrix in half the time of the default solver",
              ".option klu",
              f".tran 5p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "run",
              "write lane.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def channel_netlist():
    return ROOT / "build" / "channel" / f"channel{CHANNEL}.spice"


def setting():
    """Corner, folder, header and netlists, from signoff when it runs the bench"""
    parser = argparse.ArgumentParser(description="Run the transistor lane with PRBS7")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", help="write the 8-tap far-end eye to this PNG")
    parser.add_argument("--modes", default="8tap,off")
    args = parser.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    else:
        folder = ROOT / "build" / "lane" / args.corner
        header = ROOT / "build" / "corners" / f"{args.corner}.spice"
        netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in LEAF_CELLS]
        vdd = spice.corners()[args.corner]["vdd"]
        temp = None
    for path in [header, channel_netlist(), *netlists]:
        if not path.exists():
            sys.exit(f"lane: missing {path}; run make first")
    folder.mkdir(parents=True, exist_ok=True)
    return args, folder, header, netlists, vdd, temp


def simulate(mode, folder, header, netlists, vdd, temp):
    """Write and run one mode's deck; return the raw file's path and CPU seconds"""
    words_total = word_count()
    bits = prbs.prbs7(words_total * WORD_BITS + 1)
    taps = ffe.quantise(ffe.TEST_TAPS)
    codes = ffe.symbols(bits, taps, mode)
    words = [ffe.sym_vector(codes[n * WORD_BITS:(n + 1) * WORD_BITS]) for n in range(words_total)]

    # Move both codes one LSB at a word boundary in the 8-tap run, across the major carry
    # when the typical code sits at 7, to show that the register applies them together.
    update_word = PREROLL_WORDS + 4
    code_change = first_window() + update_word * WORD - WORD / 2
    if mode == "8tap":
        pu_codes, pd_codes = [PU_CODE, PU_CODE + 1], [PD_CODE, PD_CODE + 1]
    else:
        pu_codes, pd_codes = [PU_CODE, PU_CODE], [PD_CODE, PD_CODE]

    stop = (first_window() + words_total * WORD + channel.phase_delay(CHANNEL) + 4e-9)
    run_folder = folder / mode
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    spice.fast_expansion(run_folder)
    (run_folder / "lane.sp").write_text(
        deck(mode, words, pu_codes, pd_codes, code_change, stop, header, netlists, vdd, temp))
    report(f"lane: simulating FFE {mode}, {words_total * WORD_BITS} bits, to {stop * 1e9:.1f} ns")
    started = time.time()
    _, cpu_seconds = spice.run(run_folder / "lane.sp", run_folder)
    report(f"lane: FFE {mode} done in {time.time() - started:.0f} s, {cpu_seconds:.0f} CPU s")
    return run_folder / "lane.raw", bits, cpu_seconds


def analyse(mode, raw_path, bits, vdd):
    """Far-end eye, errors and supply energy of one run"""
    vectors = rawfile.read(raw_path)
    t = vectors["time"]
    far = vectors["v(rxp)"] - vectors["v(rxn)"]
    earliest = first_window() + 2.5e-9
    start = measure.find_start(t, far, bits[:PREROLL_WORDS * WORD_BITS + MEASURED_BITS], UI,
                               earliest, earliest + channel.phase_delay(CHANNEL) + 4e-9)
    first = PREROLL_WORDS * WORD_BITS
    measured = bits[first:first + MEASURED_BITS]
    result = measure.eye(t, far, measured, start + first * UI, UI)

    # Centre the scan on the best phase, so that the open run is not cut at the UI's edge
    start += result.phase - UI / 2
    result = measure.eye(t, far, measured, start + first * UI, UI)
    window_start = first_window() + PREROLL_WORDS * WORD
    window_stop = window_start + 8 * WORD
    energy = measure.energy_per_bit(t, vectors["i(vlane)"], vdd, window_start, window_stop,
                                    8 * WORD_BITS)
    swing = None
    if mode == "off":
        swing = measure.swing_ffe_off(t, far, measured, start + first * UI, result.phase, UI)
    return t, far, start + first * UI, result, energy, swing


def plot_eye(t, far, start, result, path, corner):
    """Fold the measured bits only, with the sampling phase in the middle of the plot"""
    first = start + result.phase - UI
    last = start + result.bits * UI
    low = max(int(np.searchsorted(t, first)) - 1, 0)
    high = int(np.searchsorted(t, last)) + 1
    measure.plot_eye(t[low:high], far[low:high], first, UI, path,
                     f"Far-end eye, 8-tap FFE, {corner}, {result.bits} bits, transistors")


def main():
    args, folder, header, netlists, vdd, temp = setting()
    modes = [mode for mode in args.modes.split(",") if mode]
    with ThreadPoolExecutor(max_workers=len(modes)) as pool:
        runs = dict(zip(modes, pool.map(
            lambda mode: simulate(mode, folder, header, netlists, vdd, temp), modes)))

    for mode, (raw_path, bits, seconds) in runs.items():
        t, far, start, result, energy, swing = analyse(mode, raw_path, bits, vdd)
        simulated = word_count() * WORD_BITS
        print(f"lane: FFE {mode}: {result.errors} errors in {result.bits} bits, "
              f"eye {result.height * 1e3:.1f} mV by {result.width_ui:.3f} UI", flush=True)
        print(f"bit_errors = {result.errors}")
        print(f"bits_compared = {result.bits}")
        print(f"cpu_s_per_bit_{mode} = {seconds / simulated:.3f}")
        if mode == "8tap":
            print(f"eye_height_mv = {result.height * 1e3:.2f}")
            print(f"eye_width_ui = {result.width_ui:.4f}")
            print(f"energy_pj_per_bit = {energy:.3f}")
            if args.plot:
                plot_eye(t, far, start, result, args.plot, args.corner)
        else:
            print(f"eye_height_ffe_off_mv = {result.height * 1e3:.2f}")
            print(f"energy_ffe_off_pj_per_bit = {energy:.3f}")
            print(f"swing_ffe_off_vppd = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
