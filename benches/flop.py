"""Flop setup and hold"""

import argparse
import re
import subprocess
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import blocks, spice  # noqa: E402

# The dff's setup and hold in mux24to4, found by bisection. Rank 1 takes d from bit 0's
# AND-OR and its clock ck180 through the block's buffer; rank 2 takes d from a rank 1 flop
# and ck270 through its own buffer. Those gates are copied from the mux24to4 netlist, so
# the deck follows the block's sizes. Both figures are times between d's mid-supply
# crossing at the flop's d pin and the clock's at its ck pin, where the serialiser bench
# takes its margins. A polarity names the data edge timed against the clock: for setup the
# edge that must be taken, for hold the edge after the clock that must not be.
CONTEXTS = ("rank1", "rank2")
POLARITIES = ("rise", "fall")
KINDS = ("setup", "hold")

# Inputs of the rank 1 NAND3 that switch: the one nearest its output and the one nearest ground
VARIANTS = {"rank1": ("top", "bottom"), "rank2": ("ck270",)}
STACK = {"top": ("groups01_0", "sel0", "d0"), "bottom": ("groups45_0", "sel4", "d16")}

# Bisection over the data edge's lead on the clock at the sources, 700 ps in 10 halvings
WINDOW = (-250e-12, 450e-12)
STEPS = 10
RESOLUTION = (WINDOW[1] - WINDOW[0]) / 2 ** STEPS

# Capture: q within 10 % of the rail from 400 ps after the clock's crossing at the pin to the end
SETTLE = 400e-12
RAIL = 0.1

# Bench timing: the flop's clock rises at 0.5 ns to take the old value and at 1.5 ns to test
FIRST_EDGE = 0.5e-9
FIRST_HIGH = 500e-12
TEST_EDGE = 1.5e-9
STOP = 2.4e-9
HOLD_LEAD = 600e-12
DRIVER_FIRST = 0.1e-9
DRIVER_SECOND = 0.7e-9
DRIVER_DATA = (0.4e-9, 0.9e-9)
DRIVER_HIGH = 250e-12

# Time step, which also caps ngspice's own step: on 50 ps, 7 of 12 trials near the
# boundary at slow_cold took q otherwise than on 5 ps, and 5 ps and 2 ps differed in 1
TIME_STEP = 5e-12

# Rank 2's q load, the serialiser bench's 8 fF wire and about 2 fF of mux4's input
Q_LOAD = 10e-15

TRIAL_LINE = re.compile(r"^flop_trial\s+(.*)$", re.M)
FATAL = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|[Tt]imestep too small|"
                   r"no such vector|could not find|[Uu]nknown (sub)?circuit|[Uu]ndefined", re.M)
SUPPLY_NETS = ("vdd", "vss")


class FlopError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    """One bisection: a context, the data edge's polarity, setup or hold, and the circuit variant"""

    context: str
    polarity: str
    kind: str
    variant: str

    @property
    def target(self):
        """q's level after the test edge on a pass

        A setup trial passes when the new value is captured; a hold trial passes when
        the value before its late data edge is kept.
        """
        rising = self.polarity == "rise"
        return rising if self.kind == "setup" else not rising


@dataclass(frozen=True)
class Requirement:
    setup_s: float
    hold_s: float


@dataclass(frozen=True)
class Measured:
    """One trial's times at the pins and q's extremes after the settle time"""

    clock: float
    data: float
    q_cross: float
    q_min: float
    q_max: float


SEARCHES = tuple(Search(context, polarity, kind, variant)
                 for context in CONTEXTS for variant in VARIANTS[context]
                 for polarity in POLARITIES for kind in KINDS)


def report(line):
    print(line, flush=True)


# Bisection


def bisect(evaluate, searches, window=WINDOW, steps=STEPS):
    """Boundary of each search between a failing and a passing lead, in a fixed count of halvings

    evaluate(trials) takes a list of (search, lead) and returns one (passed, result)
    per trial in order. Both ends of the window are tried first and must bracket the
    boundary: the low end fails and the high end passes. Returns, per search, the
    (failing lead, passing lead, result at the passing lead, result at the window's high end).
    """
    low, high = window
    ends = evaluate([(search, lead) for search in searches for lead in (low, high)])
    if len(ends) != 2 * len(searches):
        raise FlopError(f"{len(ends)} results for {2 * len(searches)} trials")
    state = {}
    for index, search in enumerate(searches):
        (low_passed, _), (high_passed, high_result) = ends[2 * index], ends[2 * index + 1]
        if low_passed or not high_passed:
            raise FlopError(f"{describe(search)}: the window {low * 1e12:.0f} to {high * 1e12:.0f} ps "
                            f"does not bracket capture (low end {verdict(low_passed)}, "
                            f"high end {verdict(high_passed)})")
        state[search] = [low, high, high_result, high_result]

    # Halve every search's interval at once
    for _ in range(steps):
        trials = [(search, (state[search][0] + state[search][1]) / 2) for search in searches]
        results = evaluate(trials)
        if len(results) != len(trials):
            raise FlopError(f"{len(results)} results for {len(trials)} trials")
        for (search, lead), (passed, result) in zip(trials, results):
            if passed:
                state[search][1], state[search][2] = lead, result
            else:
                state[search][0] = lead
    return {search: tuple(entry) for search, entry in state.items()}


def verdict(passed):
    return "passes" if passed else "fails"


def describe(search):
    return f"{search.context} {search.variant} {search.polarity} {search.kind}"


def requirement_of(search, measured):
    """Setup as the clock's pin crossing less d's, hold as d's less the clock's"""
    if search.kind == "setup":
        return measured.clock - measured.data
    return measured.data - measured.clock


def worst(values):
    """The largest requirement, which costs the most margin"""
    if not values:
        raise FlopError("no requirement to take the worst of")
    return max(values)


def combine(found):
    """Requirements per context and polarity, the worst over the variants"""
    table = {}
    for context in CONTEXTS:
        for polarity in POLARITIES:
            figures = {}
            for kind in KINDS:
                values = [value for search, value in found.items()
                          if (search.context, search.polarity, search.kind) == (context, polarity, kind)]
                figures[kind] = worst(values)
            table[(context, polarity)] = Requirement(figures["setup"], figures["hold"])
    return table


# Gates taken from the mux24to4 netlist


def subcircuit(netlists, name):
    """Element lines of one .subckt with continuation lines joined, and its port list"""
    for path in netlists:
        path = Path(path)
        if not path.is_file():
            raise FlopError(f"missing netlist {path}")
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
        for start, line in enumerate(lines):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
                body = []
                for element in lines[start + 1:]:
                    if element.lower().startswith(".ends"):
                        return fields[2:], body
                    if element and not element.startswith("*"):
                        body.append(element)
                raise FlopError(f"{name} has no .ends in {path}")
    raise FlopError(f"no .subckt {name} in {', '.join(str(path) for path in netlists)}")


@dataclass
class Block:
    """mux24to4's transistors, wire capacitors and flop instances as (name, nets, rest)"""

    transistors: list
    capacitors: list
    flops: list
    clock_pin: list

    @classmethod
    def parse(cls, netlists):
        ports, body = subcircuit(netlists, "dff")
        if ports[:2] != ["d", "ck"]:
            raise FlopError(f"dff's ports are {' '.join(ports)}, not d ck first")
        clock_pin = []
        for line in body:
            fields = line.split()
            if len(fields) > 5 and fields[5].startswith("sky130_fd_pr__") and fields[2] == "ck":
                clock_pin.append((fields[0], tuple(fields[1:5]), tuple(fields[5:])))
        if not clock_pin:
            raise FlopError("no transistor of dff is gated by ck")

        _, body = subcircuit(netlists, "mux24to4")
        transistors, capacitors, flops = [], [], []
        for line in body:
            fields = line.split()
            name = fields[0]
            if name[0] in "xX" and len(fields) > 5 and fields[5].startswith("sky130_fd_pr__"):
                transistors.append((name, tuple(fields[1:5]), tuple(fields[5:])))
            elif name[0] in "xX" and len(fields) == 8 and fields[7] == "dff":
                flops.append((name, tuple(fields[1:7]), ("dff",)))
            elif name[0] in "cC" and len(fields) >= 4:
                capacitors.append((name, tuple(fields[1:3]), tuple(fields[3:])))
            else:
                raise FlopError(f"unparsed line in mux24to4: {line}")
        if not transistors or not flops:
            raise FlopError("mux24to4 holds no transistors or no dff")
        return cls(transistors, capacitors, flops, clock_pin)

    def gate(self, output):
        """Transistors channel-connected to the net output, the whole gate that drives it"""
        found, nets, queue = [], {output}, deque([output])
        while queue:
            net = queue.popleft()
            for device in self.transistors:
                drain, _, source, _ = device[1]
                if device not in found and net in (drain, source):
                    found.append(device)
                    for other in (drain, source):
                        if other not in nets and other not in SUPPLY_NETS:
                            nets.add(other)
                            queue.append(other)
        if not found:
            raise FlopError(f"no gate drives {output} in mux24to4")
        return found

    def flops_on(self, clocks):
        return [flop for flop in self.flops if flop[1][1] in clocks]

    def clock_loads(self, flops):
        """The transistors that dff's ck pin drives, once for each flop, with their outputs local"""
        loads = []
        for name, nets, _ in flops:
            for device, (drain, gate, source, body), rest in self.clock_pin:
                terminals = [f"{name}_{net}" if net not in SUPPLY_NETS else net for net in (drain, source)]
                loads.append((f"{device}_{name}", (terminals[0], nets[1], terminals[1], body), rest))
        return loads

    def flop_with(self, pin, net):
        index = {"d": 0, "ck": 1, "q": 2}[pin]
        matches = [flop for flop in self.flops if flop[1][index] == net]
        if len(matches) != 1:
            raise FlopError(f"{len(matches)} dff in mux24to4 with {pin} on {net}")
        return matches[0]

    def wires(self, nets):
        return [cap for cap in self.capacitors if cap[1][0] in nets]

    def check_stack(self):
        """The rank 1 NAND3 of bit 0 with groups01 at its output and groups45 at ground"""
        nfets = [device for device in self.gate("r0") if "nfet" in device[2][0]]
        top = [device for device in nfets if "r0" in (device[1][0], device[1][2])]
        bottom = [device for device in nfets if "vss" in (device[1][0], device[1][2])]
        if len(nfets) != 3 or len(top) != 1 or len(bottom) != 1 \
                or top[0][1][1] != STACK["top"][0] or bottom[0][1][1] != STACK["bottom"][0]:
            raise FlopError("bit 0's NAND3 in mux24to4 is not groups01 at r0 and groups45 at vss")
        for variant in VARIANTS["rank1"]:
            output, select, data = STACK[variant]
            gates = {device[1][1] for device in self.gate(output)}
            if not {select, data} <= gates:
                raise FlopError(f"{output} in mux24to4 is not gated by {select} and {data}")


def emit(elements, rename, suffix):
    lines = []
    for name, nets, rest in elements:
        lines.append(" ".join([f"{name}_{suffix}", *(rename(net) for net in nets), *rest]))
    return lines


# Deck


def pwl_source(node, levels, times, vdd):
    """A 50 ohm source into node with the lane's 60 ps edges, levels[i] from times[i - 1]"""
    edge = blocks.CLOCK_EDGE
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times):
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    text = " ".join(f"{time * 1e12:.3f}p {level * vdd:.4g}" for time, level in points)
    return [f"v{node} {node}_source 0 pwl({text})", f"r{node} {node}_source {node} {blocks.SOURCE_OHMS}"]


def clock_levels(rises, high):
    levels, times = [0], []
    for rise in rises:
        times += [rise, rise + high]
        levels += [1, 0]
    return levels, times


def data_times(search, lead):
    """Levels and change times of the data at its source, for the flop's own d (rank 1)"""
    rising = search.polarity == "rise"
    new, old = int(rising), int(not rising)
    if search.kind == "setup":
        return [old, new], [TEST_EDGE - lead]
    return [new, old, new], [TEST_EDGE - HOLD_LEAD, TEST_EDGE + lead]


def driver_times(search, lead):
    """Clock rises and data of the rank 1 flop that drives rank 2's d"""
    levels, _ = data_times(search, lead)
    if search.kind == "setup":
        return [DRIVER_FIRST, TEST_EDGE - lead], levels, [DRIVER_DATA[0]]
    return [DRIVER_FIRST, DRIVER_SECOND, TEST_EDGE + lead], levels, list(DRIVER_DATA)


def trial_lines(block, search, lead, index, vdd, clock_to_q=False):
    """Elements, sources and control lines of one trial; the trial's nets end in _t<index>"""
    suffix = f"t{index}"
    if search.context == "rank1":
        _, select, data = STACK[search.variant]
        tested = block.flop_with("d", "r0")
        clock = tested[1][1]
        outputs = ["groups01_0", "groups23_0", "groups45_0", "r0", "ck180_b", clock]
        flops = [tested, block.flop_with("d", tested[1][2])]
        others = block.flops_on({clock})
        driven = {data: "data", "ck180": "clock"}
        high = {"vdd", select}
    else:
        tested = block.flop_with("d", "m1")
        driver = block.flop_with("q", "m1")
        clock, driver_clock = tested[1][1], driver[1][1]
        outputs = ["ck180_b", driver_clock, "ck270_b", clock]
        flops = [driver, tested]
        others = block.flops_on({driver_clock, clock})
        driven = {driver[1][0]: "data", "ck180": "driver_clock", "ck270": "clock"}
        high = {"vdd"}
    # Load the clocks with the block's other flops as the transistors of their ck pins
    transistors = [device for output in outputs for device in block.gate(output)]
    transistors += block.clock_loads([flop for flop in others if flop not in flops])
    flops = list(dict.fromkeys(flops))

    # Keep the nets the slice drives, and tie every other input low
    own = {net for _, nets, _ in transistors for net in (nets[0], nets[2])}
    own |= {net for _, nets, _ in flops for net in nets[2:4]}

    def rename(net):
        if net in high:
            return "vdd"
        if net in driven:
            return f"{driven[net]}_{suffix}"
        if net in own - {"vss"}:
            return f"{net}_{suffix}"
        return "0"

    lines = [f"* trial {index}: {describe(search)}, lead {lead * 1e12:.3f} ps"]
    lines += emit(transistors, rename, suffix)
    lines += emit(flops, rename, suffix)
    lines += emit(block.wires((own | set(driven)) - {"vdd", "vss"}), rename, suffix)

    # Sources
    if search.context == "rank1":
        levels, times = data_times(search, lead)
    else:
        rises, levels, times = driver_times(search, lead)
        lines += pwl_source(f"driver_clock_{suffix}", *clock_levels(rises, DRIVER_HIGH), vdd)
        lines.append(f"cq_{suffix} {rename(tested[1][2])} 0 {Q_LOAD:g}")
    lines += pwl_source(f"data_{suffix}", levels, times, vdd)
    lines += pwl_source(f"clock_{suffix}", [0, 1, 0, 1], [FIRST_EDGE, FIRST_EDGE + FIRST_HIGH, TEST_EDGE], vdd)

    pins = {"d": rename(tested[1][0]), "ck": rename(clock), "q": rename(tested[1][2])}
    return lines, measure_lines(search, index, pins, vdd, clock_to_q)


def measure_lines(search, index, pins, vdd, clock_to_q):
    """Control lines that time one trial and echo its figures on one line

    q's crossing is timed only where the caller knows it exists, since a measure that
    finds no crossing is an ngspice error.
    """
    half = vdd / 2
    edge = "rise" if search.polarity == "rise" else "fall"
    k = index
    lines = [f"let ck_{k} = -1", f"let d_{k} = -1", f"let q_{k} = -1", f"let qmin_{k} = -1", f"let qmax_{k} = -1",
             f"meas tran ck_{k} when v({pins['ck']})={half:.4g} rise=2",
             f"meas tran d_{k} when v({pins['d']})={half:.4g} {edge}=last",
             f"let from_{k} = ck_{k} + {SETTLE:g}",
             f"meas tran qmin_{k} min v({pins['q']}) from=$&from_{k} to={STOP:g}",
             f"meas tran qmax_{k} max v({pins['q']}) from=$&from_{k} to={STOP:g}"]
    if clock_to_q:
        lines.append(f"meas tran q_{k} when v({pins['q']})={half:.4g} cross=last")
    lines.append(f"echo flop_trial {k} $&ck_{k} $&d_{k} $&q_{k} $&qmin_{k} $&qmax_{k}")
    return lines


def deck(setting, block, trials):
    lines = ["Flop setup and hold trials", *setting.includes(), ".option num_threads=1", ".option klu",
             f".temp {setting.temp:g}", "", "* supply", f"vsupply vdd 0 {setting.vdd}", ""]
    control = []
    for index, (search, lead) in enumerate(trials):
        timed = search.kind == "setup" and lead >= WINDOW[1]
        elements, measures = trial_lines(block, search, lead, index, setting.vdd, timed)
        lines += elements + [""]
        control += measures
    lines += [f".tran {TIME_STEP:g} {STOP:g}", "", ".control", "set num_threads=1", "run", *control,
              ".endc", ".end", ""]
    return "\n".join(lines)


# Runs


def parse_trials(text, count):
    """One Measured per trial from the echoed lines, in trial order"""
    found = {}
    for match in TRIAL_LINE.finditer(text):
        fields = match.group(1).split()
        try:
            index = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise FlopError(f"unparsed trial line: {match.group(0).strip()}") from None
        if len(values) != 5 or index in found or not 0 <= index < count:
            raise FlopError(f"unparsed trial line: {match.group(0).strip()}")
        found[index] = Measured(*values)
    if len(found) != count:
        raise FlopError(f"{len(found)} of {count} trial lines in the ngspice output")
    return [found[index] for index in range(count)]


def judge(search, measured, vdd):
    """Whether q settled within RAIL of the search's target rail; both pin crossings must exist"""
    if measured.clock <= 0 or measured.data <= 0:
        raise FlopError(f"{describe(search)}: a pin crossing was not found ({measured})")
    if measured.q_min == -1 or measured.q_max == -1:
        raise FlopError(f"{describe(search)}: q was not measured ({measured})")
    if search.target:
        return measured.q_min >= (1 - RAIL) * vdd
    return measured.q_max <= RAIL * vdd


def check_output(code, text, deck_path):
    if code != 0:
        raise FlopError(f"ngspice exit {code} on {deck_path}")
    for line in text.splitlines():
        if FATAL.search(line):
            raise FlopError(f"ngspice error on {deck_path}: {line.strip()}")


class Runner:
    """Runs one deck a bisection step in setting.folder / flop"""

    def __init__(self, setting):
        self.setting = setting
        self.folder = Path(setting.folder) / "flop"
        for path in [setting.header, *setting.netlists]:
            if not Path(path).is_file():
                raise FlopError(f"missing {path}")
        self.block = Block.parse(setting.netlists)
        self.block.check_stack()
        self.count = 0

    def __call__(self, trials):
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.fast_expansion(self.folder)
        name = f"step{self.count}"
        self.count += 1
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck(self.setting, self.block, trials))
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            ran = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                 stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        check_output(ran.returncode, text, deck_path)
        measured = parse_trials(text, len(trials))
        results = [(judge(search, result, self.setting.vdd), result)
                   for (search, _), result in zip(trials, measured)]
        report(f"flop: {name} done, {sum(passed for passed, _ in results)} of {len(trials)} trials captured")
        return results


@dataclass
class Figures:
    """Requirements per context and polarity, clock to q, and each variant's own figures"""

    requirements: dict
    clock_to_q: dict
    found: dict


def measure(setting):
    """Run the bisections and return the Figures"""
    runner = Runner(setting)
    ends = bisect(runner, SEARCHES)
    found = {search: requirement_of(search, entry[2]) for search, entry in ends.items()}
    clock_to_q = {}
    for search, entry in ends.items():
        if search.kind == "setup":
            late = entry[3]
            if late.q_cross <= late.clock:
                raise FlopError(f"{describe(search)}: q did not cross after the test edge")
            key = (search.context, search.polarity)
            clock_to_q[key] = max(clock_to_q.get(key, 0.0), late.q_cross - late.clock)
    return Figures(combine(found), clock_to_q, found)


def requirements(setting):
    """Setup and hold in seconds, keyed by (context, polarity)"""
    return measure(setting).requirements


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    setting = blocks.Setting.from_environment(args.corner, args.folder)
    report(f"flop: {len(SEARCHES)} searches at {setting.corner}, {STEPS} halvings of "
           f"{(WINDOW[1] - WINDOW[0]) * 1e12:.0f} ps, resolution {RESOLUTION * 1e12:.2f} ps, in {setting.folder / 'flop'}")
    try:
        figures = measure(setting)
    except FlopError as error:
        report(f"flop: FAILED: {error}")
        return 1
    for search, value in figures.found.items():
        report(f"flop: {describe(search)} {value * 1e12:.1f} ps")
    for (context, polarity), requirement in figures.requirements.items():
        report(f"flop: {context} {polarity} setup {requirement.setup_s * 1e12:.1f} ps "
               f"hold {requirement.hold_s * 1e12:.1f} ps")
    for (context, polarity), value in figures.clock_to_q.items():
        report(f"flop: {context} {polarity} clock-to-q {value * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
