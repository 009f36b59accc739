"""Word framing of the sym launch from the simulated word clock"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jurtex import blocks, ffe, rates, spice

# A bench fails if its own wclk edges or launches stand further than this from the assumed ones
TOLERANCE = 20e-12

# Edge of the PWL sources behind the kit buffers that stand for the logic's output cells
SOURCE_EDGE = 100e-12

# Clock and select trunk loads and the wclk load, from the data path's floorplan
TRUNK_WIRES = {**{f"ckp{phase}": "42f" for phase in (0, 90, 180, 270)},
               **{f"ckr{phase}": "46f" for phase in (0, 90, 180, 270)},
               **{f"sel{index}": "46f" for index in range(6)},
               "rate3g": "22f", "wclk": "26f"}

# The logic's wclk input beside the lane's own wclk wire
WCLK_LOAD = "40f"

BUFFER = "sky130_fd_sc_hd__buf_2"

# Ports whose gates load the clock trunks, wclk and the probed sym port
SERIALISER_PORTS = ["ck0", "ck90", "ck180", "ck270", "d0"]
CODEREG_PORTS = ["wclk"]
BENCH_CELLS = [BUFFER]

# Words of the buffer-delay probe, alternating so both edges are timed once a word
PROBE_START = 2

# Words of the clock-only run, and how far its later wclk edges may stray from a word apart
RUN_WORDS = 5
PERIOD_TOLERANCE = 1e-12

# Largest time step of the clock-only run
# A 20 ps step put one 3 Gb/s rising spacing 1.017 ps off a word at slow_cold, and 5 ps 0.023 ps.
MAX_STEP = 5e-12


class FramingError(Exception):
    pass


@dataclass
class Framing:
    """wclk's edges in a clock-only run and the kit buffer's delay into a sym port

    buffer_delay[edge] runs from the start of a source's edge to the port's mid-supply crossing,
    edge "rise" or "fall" being the port's direction.
    """

    rate: rates.Rate
    rising: np.ndarray
    falling: np.ndarray
    buffer_delay: dict

    def launch_edge(self, word, edge):
        """The wclk edge that launches word's groups on that edge: rising at its window, falling half a word before"""
        window = self.rate.first_window() + word * rates.WORD
        if edge == "rise":
            return nearest(self.rising, window, f"rising wclk edge of word {word}")
        return nearest(self.falling, window - rates.WORD / 2, f"falling wclk edge of word {word}")

    def latency(self):
        """wclk's rise after the ck0 edge that opens word 0's window"""
        return self.launch_edge(0, "rise") - self.rate.first_window()


def nearest(edges, expected, name):
    """The one edge within a third of a word after expected, since wclk follows ck0 by well under that"""
    edges = np.asarray(edges, dtype=float)
    found = edges[(edges >= expected) & (edges < expected + rates.WORD / 3)]
    if found.size != 1:
        raise FramingError(f"{found.size} candidates for the {name} near {expected * 1e9:.3f} ns, not one")
    return float(found[0])


def group_edge(position):
    """Launch edge of a position in the word: falling for groups 0 and 1, rising for 2 and up"""
    return "fall" if position // ffe.GROUP_SYMBOLS < 2 else "rise"


# Clock-only deck


def clock_sources(vdd, rate):
    """The four bench phases through their 50 ohm source, as in the lane"""
    lines = []
    for phase in range(4):
        delay = phase * rate.ui - blocks.CLOCK_EDGE / 2 + rate.period
        width = rate.period / 2 - blocks.CLOCK_EDGE
        lines.append(f"vck{phase * 90} cksrc{phase * 90} 0 PULSE(0 {vdd} {delay * 1e12:.3f}p "
                     f"{blocks.CLOCK_EDGE * 1e12:.0f}p {blocks.CLOCK_EDGE * 1e12:.0f}p {width * 1e12:.3f}p "
                     f"{rate.period * 1e12:.3f}p)")
        lines.append(f"rck{phase * 90} cksrc{phase * 90} ck{phase * 90}_in {blocks.SOURCE_OHMS}")
    return lines


def probe_times(rate, stop):
    """Source edges of the buffer probe, one a word from word PROBE_START, rising first"""
    first = rate.first_window() + PROBE_START * rates.WORD
    return [first + n * rates.WORD for n in range(int((stop - first) // rates.WORD))]


def deck(setting, rate, stop):
    """clkbuf, wclkgen and the code register with the lane's loads, and one buffer into a serialiser input

    The four serialisers stand on the clock trunks as in the lane, with their sym inputs held
    low, except stream 0's d0, which the probe buffer toggles once a word.
    """
    vdd = setting.vdd
    lines = [f"Word framing at {rate.name}", *setting.includes(), ".include bench_cells.spice", "",
             "* supplies", f"vlane vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}", "",
             "* clocks, the rate pin and the codes"]
    lines += clock_sources(vdd, rate)
    lines += blocks.buffered("rate", [1 if rate.rate3g else 0], [0.0], vdd, "rate3g")
    lines += ["xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270",
              "+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf",
              *rate.wclkgen_start("xwclkgen", vdd),
              "xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen",
              "xcodereg wclk vdd 0 codereg_gates",
              f"cwclk_logic wclk 0 {WCLK_LOAD}", "", "* trunk wire loads"]
    lines += [f"cwire_{node} {node} 0 {farad}" for node, farad in TRUNK_WIRES.items()]

    # Toggle one sym input through the kit buffer, so its delay is timed into a port's own load
    times = probe_times(rate, stop)
    levels = [0] + [(n + 1) % 2 for n in range(len(times))]
    lines += ["", "* buffer probe into stream 0's d0", "xheld 0 0 0 vdd_bench vdd_bench held " + BUFFER,
              step_source("probe", "probe_source", levels, [0.0] + times, vdd),
              f"xprobe probe_source 0 0 vdd_bench vdd_bench probe {BUFFER}", "",
              "* the four serialisers' clock and probed input gates"]
    for stream in range(4):
        lines.append(f"xmux{stream} ckr0 ckr90 ckr180 ckr270 {'probe' if stream == 0 else 'held'} vdd 0 mux24to4_gates")
    lines += gate_load(setting, "mux24to4", SERIALISER_PORTS) + gate_load(setting, "codereg", CODEREG_PORTS)
    lines += ["", ".save v(wclk) v(probe)", ".option klu",
              f".tran 5p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p", ".control", "set num_threads=1", "run",
              "rusage all", "set wr_singlescale", "wrdata framing.txt v(wclk) v(probe)", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def gate_load(setting, cell, ports):
    """A subcircuit of the gates that a cell's ports drive, each device with drain, source and body on its rail

    A whole serialiser or code register costs the clock-only run minutes; the gates that the
    ports drive are the load that sets the trunks' and the ports' edges, less each gate's Miller part.
    """
    body = None
    for path in setting.netlists:
        found = subcircuit(Path(path).read_text(errors="replace"), cell)
        if found:
            body = found
            break
    if body is None:
        raise FramingError(f"no {cell} subcircuit in the netlists")
    header, lines = body
    missing = sorted(set(ports) - set(header.split()[2:]))
    if missing:
        raise FramingError(f"{cell} has no port {', '.join(missing)}")
    wanted = set(ports)
    out = [f".subckt {cell}_gates " + " ".join(ports) + " vdd vss"]
    driven = set()
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and len(words) > 5 and "fet" in words[5] and words[2] in wanted:
            rail = "vdd" if "pfet" in words[5] else "vss"
            out.append(f"{words[0]} {rail} {words[2]} {rail} {rail} " + " ".join(words[5:]))
            driven.add(words[2])
        elif words[0][0] in "cC" and len(words) > 3 and (words[1] in wanted or words[2] in wanted):
            out.append(line)
    if driven != wanted:
        raise FramingError(f"{cell}'s ports {', '.join(sorted(wanted - driven))} drive no gate")
    return out + [f".ends {cell}_gates"]


def subcircuit(text, name):
    """The .subckt line and body lines of one subcircuit, continuation lines joined, or None"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    for index, line in enumerate(joined):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            end = next((n for n in range(index + 1, len(joined)) if joined[n].lower().startswith(".ends")), None)
            if end is None:
                raise FramingError(f"{name} has no .ends")
            return line, joined[index + 1:end]
    return None


def step_source(name, node, levels, change_times, vdd):
    """PWL source that holds levels[n] from change_times[n] on, with the bench's source edge"""
    return blocks.step_source(name, node, levels, change_times, vdd, edge=SOURCE_EDGE)


def crossings(t, v, level):
    """Rising and falling crossing times of v through level, by linear interpolation"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FramingError("a waveform must be two finite columns of equal length")
    if np.any(np.diff(t) < 0):
        raise FramingError("a waveform's times must not fall")

    # Drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v = t[keep], v[keep]
    below = v < 0
    index = np.flatnonzero(below[1:] != below[:-1])
    times = t[index] + v[index] / (v[index] - v[index + 1]) * (t[index + 1] - t[index])
    rising = below[index]
    return times[rising], times[~rising]


def buffer_delays(t, probe, vdd, times):
    """Delay from each probe source edge to the port's crossing, the later of each direction"""
    rising, falling = crossings(t, probe, vdd / 2)
    found = {"rise": [], "fall": []}
    for n, when in enumerate(times):
        edge = "rise" if n % 2 == 0 else "fall"
        edges = rising if edge == "rise" else falling
        near = edges[(edges > when) & (edges < when + rates.WORD / 2)]
        if near.size != 1:
            raise FramingError(f"the buffer probe's {edge} edge {n} crossed {near.size} times, not once")
        found[edge].append(near[0] - when)
    if not found["rise"] or not found["fall"]:
        raise FramingError("the buffer probe timed no rising or no falling edge")
    return {edge: float(np.max(delays)) for edge, delays in found.items()}


def read(path):
    """Time, wclk and the probe port from the framing deck's wrdata file"""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise FramingError(f"framing run output {path} can't be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise FramingError(f"framing run output {path} holds no time, wclk and probe columns")
    return data[:, 0], data[:, 1], data[:, 2]


def periodic(edges, stop, name):
    """Edges measured over the first words, continued a word apart up to stop

    wclk is a divided ck0, so after its first word each edge follows the last by one word;
    the bench's own run checks every edge that it uses against these.
    """
    edges = np.asarray(edges, dtype=float)
    steady = edges[edges > edges[0] + rates.WORD / 2] if edges.size else edges
    if steady.size < 2:
        raise FramingError(f"the clock-only run holds too few {name} wclk edges to continue")
    spacing = np.diff(steady)
    if np.any(np.abs(spacing - rates.WORD) > PERIOD_TOLERANCE):
        raise FramingError(f"{name} wclk edges stand {spacing.min() * 1e9:.4f} to {spacing.max() * 1e9:.4f} ns "
                           f"apart, not one word")
    count = max(0, int((stop - steady[-1]) // rates.WORD))
    return np.concatenate((edges, steady[-1] + rates.WORD * np.arange(1, count + 1)))


def measure(setting, rate, stop):
    """Run the clock-only deck in its own folder over its first words, and return the framing up to stop"""
    folder = (setting.folder / f"framing_{rate.name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.fast_expansion(folder)
    (folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    short = min(stop, rate.first_window() + RUN_WORDS * rates.WORD)
    text, times = deck(setting, rate, short)
    (folder / "framing.sp").write_text(text)
    try:
        spice.run(folder / "framing.sp", folder)
    except RuntimeError as error:
        raise FramingError(str(error)) from None
    t, wclk, probe = read(folder / "framing.txt")
    rising, falling = crossings(t, wclk, setting.vdd / 2)
    found = Framing(rate, periodic(rising, stop, "rising"), periodic(falling, stop, "falling"),
                    buffer_delays(t, probe, setting.vdd, times))
    found.latency()
    return found


# Launch and its check


def launch_times(found, delays, rate, words):
    """When each sym port is meant to cross mid-supply for word n, [words, rate.word_bits]

    A bit leaves at its launch edge plus the routed clock-to-output for that edge.
    """
    times = np.empty((words, rate.word_bits))
    for word in range(words):
        for edge in ("fall", "rise"):
            launched = found.launch_edge(word, edge) + delays[edge]
            for position in range(rate.word_bits):
                if group_edge(position) == edge:
                    times[word, position] = launched
    return times


def buffered(name, node, levels, port_times, found, vdd):
    """A sym port from a kit buffer behind a PWL source whose edges start early by the buffer's delay

    levels[0] holds from the start and levels[n + 1] from port_times[n]; each edge starts
    by the buffer's delay in its own direction before the port is meant to cross.
    """
    if len(levels) != len(port_times) + 1:
        raise FramingError(f"{name}: {len(levels)} levels for {len(port_times)} launches")
    starts = [0.0]
    for level, previous, when in zip(levels[1:], levels, port_times):
        direction = "rise" if level > previous else "fall"
        starts.append(when - found.buffer_delay[direction] if level != previous else when)
    return [step_source(name, f"{node}_source", list(levels), starts, vdd),
            f"x{name}_buffer {node}_source 0 0 vdd_bench vdd_bench {node} {BUFFER}"]


def check_port(t, port, vdd, levels, port_times, name):
    """Largest distance of a sym port's crossings from where they were meant to be, in s

    Fails where a change has no crossing near its time or the distance passes TOLERANCE.
    """
    rising, falling = crossings(t, port, vdd / 2)
    worst = 0.0
    for level, previous, when in zip(levels[1:], levels, port_times):
        if level == previous:
            continue
        edges = rising if level > previous else falling
        near = edges[np.abs(edges - when) < rates.WORD / 4]
        if near.size != 1:
            raise FramingError(f"{name} crossed {near.size} times near {when * 1e9:.3f} ns, not once")
        difference = float(near[0] - when)
        if abs(difference) > TOLERANCE:
            raise FramingError(f"{name} crossed {difference * 1e12:+.1f} ps from its launch at {when * 1e9:.3f} ns, "
                               f"beyond {TOLERANCE * 1e12:.0f} ps")
        worst = max(worst, abs(difference))
    return worst


def check(found, t, wclk, vdd, words):
    """Fail where the run's own wclk edges differ from the assumed ones by more than TOLERANCE

    Returns the largest difference over the launch edges of the words, in s.
    """
    rising, falling = crossings(t, wclk, vdd / 2)
    seen = Framing(found.rate, rising, falling, found.buffer_delay)
    worst = 0.0
    for word in range(words):
        for edge in ("fall", "rise"):
            assumed = found.launch_edge(word, edge)
            try:
                measured = seen.launch_edge(word, edge)
            except FramingError as error:
                raise FramingError(f"the run's wclk: {error}") from None
            difference = measured - assumed
            if abs(difference) > TOLERANCE:
                raise FramingError(f"the run's {edge} wclk edge of word {word} stands {difference * 1e12:+.1f} ps "
                                   f"from the assumed one, beyond {TOLERANCE * 1e12:.0f} ps")
            worst = max(worst, abs(difference))
    return worst
