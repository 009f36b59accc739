#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import (blocks, channel, farend, framing, launch, measure, prbs, ramp, rates, rawfile, solver,  # noqa: E402
                    spice, symstream)

RATE = rates.RATE_2G
UI = RATE.ui
PERIOD = RATE.period
WORD = rates.WORD
WORD_BITS = RATE.word_bits
PREROLL_WORDS = 4
MEASURED_BITS = 127
TRAILING_WORDS = 1
EDGE = 60e-12
SOURCE_OHMS = 50
CHANNEL = "14"
MAX_STEP = 20e-12
CODE_MAX = 15
MODES = ("8tap", "off")

# sym ports whose crossings each run checks against the framing: stream 0's bit 0, launched on
# wclk's falling edge, and its bit 8, launched on the rising edge
CHECKED_PORTS = (0, 8)

# Start and end of each mode's ngspice run
SPANS = {}

# Search spans for bit 0's start, after the first select window opens
PAD_SEARCH = (2.5e-9, 6e-9)
FAR_SEARCH = (1.5e-9, 5e-9)

# Words of the logic's stream, enough for the idle words before PRBS7 and the lane's words
STREAM_WORDS = 32

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2"]
LEAF_CELLS = ["clkbuf", "wclkgen", "codereg", "pulsegen", "dff", "mux24to4", "mux4",
              "predriver", "sst_leg", "replica", "comparator"]

# Serialiser inputs a stream and sym ports of the lane
STREAM_INPUTS = 24
SYM_PORTS = 4 * STREAM_INPUTS

ANALOG_LINE = re.compile(r"^analog_(pull_up|pull_down|idle|decision_charge)\s*=\s*(\S+)\s*$", re.M)
ANALOG_FIGURES = ("pull_up", "pull_down", "idle", "decision_charge")

# Comparator strobes of the decision run, the window of all but the first, and a quiet window after
STROBES = 5
STROBE_PERIOD = 10e-9
DECISION_WINDOW = (1.7 * STROBE_PERIOD, (STROBES + 0.7) * STROBE_PERIOD)
QUIET_WINDOW = ((STROBES + 1) * STROBE_PERIOD, (STROBES + 5) * STROBE_PERIOD)


class LaneError(Exception):
    pass


def report(line):
    """Print whole lines, since the two modes run side by side"""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


class Plan:
    """Words of one run: pre-roll, the measured bits and a trailing word, at a rate"""

    def __init__(self, rate=RATE, measured_bits=MEASURED_BITS, preroll_words=PREROLL_WORDS,
                 trailing_words=TRAILING_WORDS):
        self.rate = rate
        self.measured_bits = measured_bits
        self.preroll_words = preroll_words
        self.trailing_words = trailing_words

    @property
    def ui(self):
        return self.rate.ui

    @property
    def measured_words(self):
        return -(-self.measured_bits // self.rate.word_bits)

    @property
    def words(self):
        return self.preroll_words + self.measured_words + self.trailing_words

    @property
    def first_bit(self):
        """Bit index of the first measured bit"""
        return self.preroll_words * self.rate.word_bits

    def head_bits(self):
        return self.first_bit + self.measured_bits

    def first_window(self):
        """Opening of word 0's select window s0"""
        return self.rate.first_window()

    def stop_time(self):
        """End of the run: the last measured bit at the far end, with room to centre the eye scan"""
        latest_start = self.first_window() + FAR_SEARCH[1] + channel.phase_delay(CHANNEL)
        return latest_start + (self.head_bits() + 1.5) * self.ui

    def code_change(self):
        """Time the code inputs move, half a word before a word boundary"""
        return self.first_window() + (self.preroll_words + 4) * WORD - WORD / 2

    def energy_window(self):
        """Start and stop of the measured words at the sources, and their bits"""
        start = self.first_window() + self.preroll_words * WORD
        return start, start + self.measured_words * WORD, self.measured_words * self.rate.word_bits


PLAN = Plan()


def first_window():
    """Opening of word 0's select window s0, as in the model's stream bench"""
    return PLAN.first_window()


def word_count():
    return PLAN.words


def head_bits():
    return PLAN.head_bits()


def stop_time():
    return PLAN.stop_time()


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


def sym_sources(words, vdd, found, delays, rate=RATE):
    """sym sources and the kit buffers that stand in for the logic's output registers

    words[0] is the word before word 0, held from the start. Element W k + i of a
    word of W symbols drives stream k's input d_i, the lane's port sym[24 k + i]. Each
    bit leaves at its own wclk edge of the framing run plus the routed clock-to-output
    in delays, falling edge for groups 0 and 1 and rising for the rest.
    """
    used = rate.word_bits
    ports = framing.launch_times(found, delays, rate, len(words) - 1)
    lines = []
    for stream in range(4):
        for position in range(used):
            index = used * stream + position
            port = STREAM_INPUTS * stream + position
            levels = [word[index] for word in words]
            lines += framing.buffered(f"sym{port}", f"sym{port}", levels, ports[:, position], found, vdd)

        # Hold groups 4 and 5 low from one buffer a stream, since they never switch at 2 Gb/s
        if used < STREAM_INPUTS:
            lines.append(f"xheldbuf{stream} 0 0 0 vdd_bench vdd_bench held{stream} sky130_fd_sc_hd__buf_2")
    return lines


def sym_nodes(rate=RATE):
    """The lane's sym ports in order, at 2 Gb/s groups 4 and 5 of stream k on its held node"""
    nodes = []
    for stream in range(4):
        nodes += [f"sym{STREAM_INPUTS * stream + position}" for position in range(rate.word_bits)]
        nodes += [f"held{stream}"] * (STREAM_INPUTS - rate.word_bits)
    return nodes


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


def clock_sources(vdd, rate=RATE):
    lines = []
    for phase in range(4):
        delay = phase * rate.ui - EDGE / 2 + rate.period
        width = rate.period / 2 - EDGE
        lines.append(f"vck{phase * 90} cksrc{phase * 90} 0 PULSE(0 {vdd} {delay * 1e12:.1f}p "
                     f"{EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {width * 1e12:.1f}p "
                     f"{rate.period * 1e12:.3f}p)")
        lines.append(f"rck{phase * 90} cksrc{phase * 90} ck{phase * 90}_in {SOURCE_OHMS}")
    return lines


def deck(mode, words, found, delays, pu_codes, pd_codes, change_time, stop, header, netlists, vdd, temp, rate=RATE):
    title = f"Jurtex lane data path, PRBS7, FFE {mode}"
    lines = [title if rate == rates.RATE_2G else f"{title}, {rate.bit_rate / 1e9:g} Gb/s"]
    lines += [f".include {header}"]
    if temp is not None:
        lines += [f".temp {temp}"]
    lines += [f".include {path}" for path in netlists]
    lines += [".include bench_cells.spice",
              f".include {ROOT / 'spice' / 'stream.spice'}",
              f".include {ROOT / 'spice' / 'datapath.spice'}",
              f".include {channel_netlist()}",
              "",
              "* supplies",
              f"vlane vdd_lane 0 {vdd}",
              f"vbench vdd_bench 0 {vdd}",
              f"vcm rx_cm 0 {vdd / 2}",
              "",
              f"* clocks, the rate pin held {'high' if rate.rate3g else 'low'} as by the host, and codes"]
    lines += clock_sources(vdd, rate)
    lines += [f"vrate ratesrc 0 {vdd if rate.rate3g else 0}",
              "xratebuf ratesrc 0 0 vdd_bench vdd_bench rate3g sky130_fd_sc_hd__buf_2"]
    lines += code_sources(pu_codes, pd_codes, change_time, vdd)
    lines += ["", "* logic outputs"]
    lines += sym_sources(words, vdd, found, delays, rate)
    lines += ["", "* the lane's data path; the replica and comparator sit idle while data flows",
              *rate.wclkgen_start("xdatapath.xwclkgen", vdd),
              "xdatapath",
              *("+ " + " ".join(sym_nodes(rate)[start:start + 12]) for start in range(0, SYM_PORTS, 12)),
              "+ ck0_in ck90_in ck180_in ck270_in rate3g",
              "+ pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3",
              "+ wclk txp txn vdd_lane 0 datapath",
              "cwclk wclk 0 40f",
              "",
              "* channel and receiver",
              f"xchannel txp txn rxp rxn channel{CHANNEL}",
              "rrxp rxp rx_cm 50",
              "rrxn rxn rx_cm 50",
              "crxp rxp 0 200f",
              "crxn rxn 0 200f",
              "",
              ".save v(rxp) v(rxn) v(txp) v(txn) v(wclk) i(vlane) "
              + " ".join(f"v(sym{port})" for port in CHECKED_PORTS),
              "* KLU factors this matrix in half the time of the default solver. Bypass skips",
              "* devices whose terminals hold still, and cut the CPU time by a fifth at the",
              "* typical corner while the far end moved by less than 0.3 mV.",
              ".option klu bypass=1",
              f".tran 5p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "run",
              "write lane.raw",
              "rusage all",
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
    parser.add_argument("--solver-taps", action="store_true",
                        help="write the solver's taps for the model's pulse at the corner and run 8-tap mode only")
    parser.add_argument("--folder", type=Path, help="run folder when run by hand (default build/lane/CORNER)")
    return run_setting(parser.parse_args(), "lane")


def run_setting(args, bench):
    """Folder, header, netlists, supply and temperature for args.corner, or signoff's"""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    else:
        folder = args.folder or ROOT / "build" / bench / args.corner
        header = ROOT / "build" / "corners" / f"{args.corner}.spice"
        netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in LEAF_CELLS]
        vdd = spice.corners()[args.corner]["vdd"]
        temp = None
    for path in [header, channel_netlist(), *netlists]:
        if not path.exists():
            raise LaneError(f"missing {path}; run make first")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return args, folder, header, netlists, vdd, temp


def codes_at_corner(corner, folder, rate=RATE):
    """Block benches at the corner and rate but the slot runs, and the codes that the logic locks to on them"""
    model_setting = blocks.Setting.from_environment(corner, folder / "model")
    parts = blocks.characterise(model_setting, rate=rate, timing=False)
    for line in parts.summary():
        report(line)
    loop = ramp.run_loop(parts, model_setting.folder / "loop", with_ramp=False)
    if not np.isfinite(loop.lock_time):
        raise LaneError("the logic did not lock on the model")
    pu_code, pd_code = (int(code) for code in loop.corner_codes)
    report(f"lane: the logic locked on the model in {loop.lock_time * 1e6:.2f} us "
           f"at pu_code {pu_code}, pd_code {pd_code}")
    return model_setting, parts, pu_code, pd_code


def model_with_timing(model_setting, parts, found):
    """The far-end model once the four streams' slot run has timed them on the same framing"""
    parts = blocks.with_timing(model_setting, parts, found)
    for line in parts.slots.summary():
        report(line)
    return farend.Model.from_blocks(parts)


def framing_at_corner(corner, folder, rate, stop):
    """wclk's edges and the kit buffer's delay from the clock-only run at the corner"""
    found = framing.measure(blocks.Setting.from_environment(corner, folder), rate, stop)
    report(f"lane: framing at {rate.bit_rate / 1e9:g} Gb/s: wclk rises {found.latency() * 1e12:.0f} ps after the "
           f"ck0 edge that opens word 0's window; the kit buffer takes {found.buffer_delay['rise'] * 1e12:.0f} ps "
           f"rising and {found.buffer_delay['fall'] * 1e12:.0f} ps falling into a serialiser input")
    return found


def logic_streams(folder, taps=None):
    """The logic's sym words for each mode from the word before PRBS7's first, and its schedule"""
    image = symstream.build(folder / "logic")
    streams = {mode: symstream.run(image, mode, STREAM_WORDS, schedule=mode == "8tap", taps=taps)
               for mode in MODES}
    first = symstream.first_word(streams["off"])
    words = {}
    for mode, stream in streams.items():
        chosen = stream.words[first - 1:first + word_count()]
        if first < 1 or len(chosen) != word_count() + 1:
            raise LaneError(f"the {mode} stream holds no {word_count()} words after word {first}")
        words[mode] = chosen
    schedule = streams["8tap"].schedule
    report(f"lane: logic stream from word {first}; the replica is on for "
           f"{schedule.pull_up_words} pull-up and {schedule.pull_down_words} pull-down words "
           f"and {schedule.decisions} decisions in {schedule.words} locked words")
    return words, schedule


def neighbour(code):
    """One LSB up, or down from the top code"""
    return code + 1 if code < CODE_MAX else code - 1


def code_change():
    return PLAN.code_change()


def simulate(mode, words, found, delays, codes, folder, header, netlists, vdd, temp, plan=PLAN, name=None,
             change_codes=None, priority=spice.LANE):
    """Write and run one deck and check its framing; return its raw file, CPU seconds and ngspice's accounting

    The run's folder is named after the mode unless name is given. Both codes move one
    LSB at a word boundary where change_codes holds, by default in the 8-tap run.
    """
    pu_code, pd_code = codes
    name = name or mode
    if change_codes is None:
        change_codes = mode == "8tap"
    if change_codes:
        pu_codes, pd_codes = [pu_code, neighbour(pu_code)], [pd_code, neighbour(pd_code)]
    else:
        pu_codes, pd_codes = [pu_code, pu_code], [pd_code, pd_code]

    # Write the deck
    stop = plan.stop_time()
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    spice.fast_expansion(run_folder)
    (run_folder / "lane.sp").write_text(
        deck(mode, words, found, delays, pu_codes, pd_codes, plan.code_change(), stop, header, netlists, vdd, temp,
             plan.rate))
    report(f"lane: simulating FFE {mode}, {plan.words * plan.rate.word_bits} bits, to {stop * 1e9:.1f} ns, "
           f"codes {pu_codes} and {pd_codes}")

    # Run it
    with spice.large_run(priority):
        started = time.time()
        log, cpu_seconds = spice.run(run_folder / "lane.sp", run_folder)
        finished = time.time()
    statistics = spice.run_statistics(log)
    report(f"lane: FFE {mode} done in {finished - started:.0f} s, {cpu_seconds:.0f} CPU s, "
           f"{statistics.analysis_seconds:.0f} s of analysis by ngspice's clock")
    SPANS[name] = (started, finished)
    wclk_offset, port_offset = check_framing(run_folder / "lane.raw", words, found, delays, vdd, plan)
    report(f"lane: FFE {mode}: the run's wclk edges stand within {wclk_offset * 1e12:.1f} ps and sym ports "
           f"{', '.join(str(port) for port in CHECKED_PORTS)} within {port_offset * 1e12:.1f} ps of the framing's")
    return run_folder / "lane.raw", cpu_seconds, statistics


def describe_spans(modes):
    """Whether the modes' ngspice runs overlapped, from their start and end times"""
    spans = [SPANS[mode] for mode in modes]
    if len(spans) < 2:
        return f"one mode, {modes[0]}"
    overlap = min(end for _, end in spans) - max(start for start, _ in spans)
    if overlap > 0:
        return f"the modes ran side by side for {overlap:.0f} s"
    return "the modes ran in series, as the machine's turns for lane-sized runs allowed"


def check_framing(raw_path, words, found, delays, vdd, plan=PLAN):
    """The run's own wclk edges and checked sym ports against the framing; largest distances in s

    Every word whose launch edges fall within the run is checked, and the run fails on any edge or
    port more than the framing's tolerance from where the sources assumed it.
    """
    vectors = rawfile.read(raw_path)
    t = vectors["time"]
    launched = [n for n in range(len(words) - 1)
                if plan.first_window() + n * WORD + WORD / 3 < t[-1]]
    try:
        wclk_offset = framing.check(found, t, vectors["v(wclk)"], vdd, len(launched))
        ports = framing.launch_times(found, delays, plan.rate, len(launched))
        port_offset = max(framing.check_port(t, vectors[f"v(sym{port})"], vdd,
                                             [word[port] for word in words[:len(launched) + 1]],
                                             ports[:, port], f"sym{port}")
                          for port in CHECKED_PORTS)
    except framing.FramingError as error:
        raise LaneError(f"framing: {error}") from None
    return wclk_offset, port_offset


def pad_start(t, vectors, bits, plan=PLAN):
    """Start of bit 0 at the pads, found on the pads' own differential eye"""
    pads = vectors["v(txp)"] - vectors["v(txn)"]
    window = plan.first_window()
    return measure.find_start(t, pads, bits[:plan.head_bits()], plan.ui,
                              window + PAD_SEARCH[0], window + PAD_SEARCH[1])


def analyse(mode, raw_path, bits, vdd, plan=PLAN):
    """Far-end eye, errors, supply energy and, with FFE off, swing and pad skew of one run"""
    vectors = rawfile.read(raw_path)
    t = vectors["time"]
    ui = plan.ui
    far = vectors["v(rxp)"] - vectors["v(rxn)"]
    first = plan.first_bit
    measured = bits[first:first + plan.measured_bits]
    delay = channel.phase_delay(CHANNEL)
    window = plan.first_window()
    start = measure.find_start(t, far, bits[:plan.head_bits()], ui, window + FAR_SEARCH[0] + delay,
                               window + FAR_SEARCH[1] + delay)
    result = measure.eye(t, far, measured, start + first * ui, ui)

    # Centre the scan on the best phase, so that the open run is not cut at the UI's edge
    start += result.phase - ui / 2
    result = measure.eye(t, far, measured, start + first * ui, ui)
    window_start, window_stop, window_bits = plan.energy_window()
    energy = measure.energy_per_bit(t, vectors["i(vlane)"], vdd, window_start, window_stop, window_bits)

    # Time the pads from their own bit 0
    pads_start = pad_start(t, vectors, bits, plan)
    swing = skew = code_bit = None
    if mode == "off":
        swing = measure.swing_ffe_off(t, far, measured, start + first * ui, result.phase, ui)
        skew = measure.pad_skew(t, vectors["v(txp)"], vectors["v(txn)"], measured,
                                pads_start + first * ui, ui)
    else:
        # Find the first bit sent after the wclk edge that registers the new codes
        edge = measure.first_rising(t, vectors["v(wclk)"], vdd / 2, plan.code_change())
        code_bit = int(np.ceil((edge - pads_start) / ui))
    return t, far, start + first * ui, result, energy, swing, skew, code_bit


def board_parts():
    """The 50 ohm board resistor on zq and the mid-supply reference divider with its decoupling"""
    return ["rboard zq 0 50",
            "rreftop vdd_bench vref 2k",
            "rrefbottom vref 0 2k",
            "cref vref 0 10p"]


def analog_deck(pu_code, pd_code, header, netlists, vdd, temp):
    """Replica and comparator from their own supply: on in each phase, idle, and deciding"""
    inputs = {f"rep_pu{bit}": (pu_code >> bit) & 1 for bit in range(4)}
    inputs.update({f"rep_pd{bit}": (pd_code >> bit) & 1 for bit in range(4)})
    inputs.update(pu_en=1, pd_en=0, pu_plus=0, pu_minus=0, pd_plus=0, pd_minus=0)
    lines = ["Jurtex replica and comparator supply", f".include {header}"]
    if temp is not None:
        lines += [f".temp {temp}"]
    lines += [f".include {path}" for path in netlists]
    lines += [".include bench_cells.spice", "",
              "* supplies",
              f"vreplica vdd_replica 0 {vdd}",
              f"vbench vdd_bench 0 {vdd}", "",
              "* logic levels"]
    for name, level in inputs.items():
        lines.append(f"v{name} {name}_source 0 {level * vdd}")
        lines.append(f"x{name}buf {name}_source 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")

    # Strobe from a kit buffer, low through the operating points
    strobe = [(0.0, 0.0)]
    for number in range(1, STROBES + 1):
        rise = number * STROBE_PERIOD
        strobe += [(rise, 0.0), (rise + 100e-12, vdd), (rise + STROBE_PERIOD / 2, vdd),
                   (rise + STROBE_PERIOD / 2 + 100e-12, 0.0)]
    stop = QUIET_WINDOW[1]
    lines += [f"vstrobe strobe_source 0 {pwl(strobe)}",
              "xstrobebuf strobe_source 0 0 vdd_bench vdd_bench strobe sky130_fd_sc_hd__buf_2", "",
              "* board resistor, reference divider, replica and comparator into the logic's input",
              *board_parts(),
              f"xreplica {' '.join(inputs)} zq sense vdd_replica 0 replica",
              "xcomparator sense vref strobe decision decisionb vdd_replica 0 comparator",
              "xdecisionload decision 0 0 vdd_bench vdd_bench decision_load sky130_fd_sc_hd__buf_2",
              "cpadzq zq 0 200f",
              ".option klu",
              ".control",
              "set num_threads=1",
              "op",
              "let pull_up = -i(vreplica)",
              "echo analog_pull_up = $&pull_up",
              "alter vpu_en dc = 0",
              f"alter vpd_en dc = {vdd}",
              "op",
              "let pull_down = -i(vreplica)",
              "echo analog_pull_down = $&pull_down",
              "alter vpd_en dc = 0",
              "* Take the idle current after the strobes, since the operating point can leave",
              "* the comparator's latch balanced midway and drawing current through it.",
              "* Start each figure at a value that fails, since a failed measure keeps it.",
              "let decision_charge = 1",
              "let idle_current = 1",
              f"tran 10p {stop * 1e9:.1f}n 0 50p",
              f"meas tran decision_charge integ i(vreplica) from={DECISION_WINDOW[0] * 1e9:.1f}n "
              f"to={DECISION_WINDOW[1] * 1e9:.1f}n",
              f"meas tran idle_current avg i(vreplica) from={QUIET_WINDOW[0] * 1e9:.1f}n "
              f"to={QUIET_WINDOW[1] * 1e9:.1f}n",
              "let idle = -idle_current",
              "echo analog_idle = $&idle",
              "echo analog_decision_charge = $&decision_charge",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def analog_supply(pu_code, pd_code, folder, header, netlists, vdd, temp):
    """Replica and comparator currents on and idle at the locked codes, and a decision's energy"""
    run_folder = folder / "analog"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    spice.fast_expansion(run_folder)
    (run_folder / "analog.sp").write_text(analog_deck(pu_code, pd_code, header, netlists, vdd, temp))
    log, _ = spice.run(run_folder / "analog.sp", run_folder)
    return analog_figures(log, vdd)


def analog_figures(log, vdd):
    """Currents in A and the comparator's energy a decision in J, each checked for its range"""
    found = {}
    for name, value in ANALOG_LINE.findall(log):
        if name in found:
            raise LaneError(f"the replica and comparator run printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise LaneError(f"the replica and comparator run printed {name} = {value!r}") from None
    missing = set(ANALOG_FIGURES) - set(found)
    if missing:
        raise LaneError(f"the replica and comparator run printed no {', '.join(sorted(missing))}")
    figures = {}
    for phase in ("pull_up", "pull_down"):
        if not 1e-3 < found[phase] < 0.1:
            raise LaneError(f"replica {phase} current {found[phase]:.4g} A is not an on-current")
        figures[phase] = found[phase]
    if not 0 <= found["idle"] < 1e-4:
        raise LaneError(f"idle current {found['idle']:.4g} A is not a leakage current")
    figures["idle"] = found["idle"]

    # Take the delivered sign, since a source that delivers charge reads negative
    window = DECISION_WINDOW[1] - DECISION_WINDOW[0]
    decision = (-found["decision_charge"] - found["idle"] * window) * vdd / (STROBES - 1)
    if not 0 < decision < 1e-11:
        raise LaneError(f"comparator decision energy {decision:.4g} J is not a decision's energy")
    figures["decision"] = decision
    return figures


def analog_share(figures, schedule, vdd, rate=RATE):
    """The replica's and comparator's energy per bit in pJ, idle between rounds and on in them"""
    off_duty = 1 - schedule.pull_up_duty - schedule.pull_down_duty
    power = vdd * (figures["pull_up"] * schedule.pull_up_duty + figures["pull_down"] * schedule.pull_down_duty
                   + figures["idle"] * off_duty)
    decisions_per_bit = schedule.decisions / (schedule.words * rate.word_bits)
    return (power / rate.bit_rate + figures["decision"] * decisions_per_bit) * 1e12


def model_eye(model, bits, words, codes, code_bit, plan=PLAN):
    """The model's 8-tap far-end eye on the lane's bits, symbols and codes, new codes from code_bit on"""
    symbols = [code for word in words[1:] for code in symstream.codes_from_vector(word)]
    pu_code, pd_code = codes
    pu_codes = np.where(np.arange(len(symbols)) < code_bit, pu_code, neighbour(pu_code))
    pd_codes = np.where(np.arange(len(symbols)) < code_bit, pd_code, neighbour(pd_code))
    eye, _, _ = model.eye(bits[:len(symbols)], "8tap", pu_codes, pd_codes,
                          first=plan.first_bit, count=plan.measured_bits, symbols=symbols)
    return eye


def plot_eye(t, far, start, result, path, corner, rate=RATE):
    """Fold the measured bits only, with the sampling phase in the middle of the plot"""
    first = start + result.phase - rate.ui
    last = start + result.bits * rate.ui
    low = max(int(np.searchsorted(t, first)) - 1, 0)
    high = int(np.searchsorted(t, last)) + 1
    measure.plot_eye(t[low:high], far[low:high], first, rate.ui, path,
                     f"Far-end eye, 8-tap FFE, {corner}, {rate.bit_rate / 1e9:g} Gb/s, {result.bits} bits, "
                     "transistors")


def main():
    args, folder, header, netlists, vdd, temp = setting()

    # Launch sym as the routed logic does at this corner
    delays = launch.delays(args.corner)
    report(f"lane: sym clock-to-output {delays['fall'] * 1e9:.4f} ns from the falling edge and "
           f"{delays['rise'] * 1e9:.4f} ns from the rising edge, timed on the routed logic of "
           f"{launch.origin()}")

    # Codes that the logic finds on the model's blocks at this corner, and the framing of the launch
    model_setting, parts, pu_code, pd_code = codes_at_corner(args.corner, folder)
    codes = (pu_code, pd_code)
    found = framing_at_corner(args.corner, folder, RATE, PLAN.stop_time())

    # The logic's own symbol stream
    words, schedule = logic_streams(folder)
    bits = prbs.prbs7(word_count() * WORD_BITS + 1)

    # Both modes and the slot run side by side, as the machine's turns for lane-sized runs allow
    modes = ("8tap",) if args.solver_taps else MODES

    def run_mode(mode):
        return simulate(mode, words[mode], found, delays, codes, folder, header, netlists, vdd, temp)

    def side_runs():
        analog = analog_supply(pu_code, pd_code, folder, header, netlists, vdd, temp)
        return analog, model_with_timing(model_setting, parts, found)

    with ThreadPoolExecutor(max_workers=1 + len(modes)) as pool:
        side = pool.submit(side_runs)
        if args.solver_taps:
            analog, model = side.result()
            solution = solver.solve(*solver.model_pulse(model, pu_code, pd_code))
            report(f"lane: solver over the {CHANNEL} dB channel, {solver.describe(solution)}")
            words, schedule = logic_streams(folder, solution.steps)
            runs = {"8tap": run_mode("8tap")}
        else:
            runs = dict(zip(modes, pool.map(run_mode, modes)))
        analog, model = side.result()
    report(f"lane: {describe_spans(modes)}")

    simulated = word_count() * WORD_BITS
    for mode, (raw_path, cpu_seconds, statistics) in runs.items():
        t, far, start, result, energy, swing, skew, code_bit = analyse(mode, raw_path, bits, vdd)
        report(f"lane: FFE {mode}: {result.errors} errors in {result.bits} bits, "
               f"eye {result.height * 1e3:.1f} mV by {result.width_ui:.3f} UI")
        print(f"bit_errors = {result.errors}")
        print(f"bits_compared = {result.bits}")
        report(f"lane: FFE {mode}: {cpu_seconds:.1f} CPU s of ngspice for {simulated} bits, "
               f"{statistics.accepted} accepted and {statistics.rejected} rejected time points")
        print(f"cpu_s_per_bit = {spice.per_bit(cpu_seconds, simulated):.3f}")
        print(f"timepoints_accepted = {statistics.accepted}")
        print(f"timepoints_rejected = {statistics.rejected}")
        print(f"timepoints_accepted_per_bit = {statistics.accepted / simulated:.2f}")
        print(f"timepoints_rejected_per_bit = {statistics.rejected / simulated:.2f}")
        if mode == "8tap":
            share = analog_share(analog, schedule, vdd)
            reference = model_eye(model, bits, words[mode], codes, code_bit)
            report(f"lane: replica and comparator on {analog['pull_up'] * 1e3:.2f} mA pulling up and "
                   f"{analog['pull_down'] * 1e3:.2f} mA pulling down, duty "
                   f"{schedule.pull_up_duty * 100:.2f} % and {schedule.pull_down_duty * 100:.2f} %, "
                   f"{analog['idle'] * 1e9:.1f} nA idle, {analog['decision'] * 1e15:.1f} fJ a decision, "
                   f"{schedule.decisions} decisions in {schedule.words} words")
            report(f"lane: new codes from bit {code_bit}; model eye {reference.height * 1e3:.1f} mV by "
                   f"{reference.width_ui:.3f} UI, {reference.errors} errors in {reference.bits} bits")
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
                report("lane: the transistors' eye is closed, so the model's height and width errors have no figure")
            if args.plot:
                plot_eye(t, far, start, result, args.plot, args.corner)
        else:
            report(f"lane: pad skew {skew.worst * 1e12:+.2f} ps worst over {skew.skews.size} transitions, "
                   f"mid-levels {skew.mid_p:.3f} V and {skew.mid_n:.3f} V")
            print(f"eye_height_ffe_off_mv = {result.height * 1e3:.2f}")
            print(f"energy_ffe_off_pj_per_bit = {energy:.3f}")
            print(f"swing_ffe_off_vppd = {swing:.4f}")
            print(f"pad_skew_ps = {abs(skew.worst) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, framing.FramingError, launch.LaunchError, measure.MeasureError, symstream.StreamError,
            blocks.BenchError,
            farend.ModelError, ramp.RampError, spice.StatisticsError, RuntimeError, OSError,
            ValueError) as error:
        report(f"lane: failed: {error}")
        sys.exit(1)
