"""Block benches of the model"""

import contextlib
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from jurtex import rates, spice

ROOT = spice.ROOT
TEMPERATURES = (-20.0, 105.0)
SUPPLIES = (1.71, 1.89)
CODES = 16
LEGS = 15
HALVES = ("neutral", "plus", "minus")
DIRECTIONS = ("pu", "pd")

# The 2 Gb/s unit interval and the word, for callers that know one rate
UI = rates.RATE_2G.ui
WORD = rates.WORD

CLOCK_EDGE = 60e-12
SOURCE_OHMS = 50
CHANNEL = "14"
PAD_FARAD = 200e-15
RECEIVER_OHM = 50.0
RECEIVER_FARAD = 200e-15

# Frequency grid of the channel AC run, the far-end model's FFT grid
STEPS_PER_UI = 64
SPAN_UI = 512

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfxtp_1",
               "sky130_fd_sc_hd__inv_1"]
TABLE_LINE = re.compile(r"^table (\S+) (\S+) (\S+) (\S+) ([nmp]) (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def report(line):
    print(line, flush=True)


@dataclass
class Setting:
    """Where the block benches run and what they include"""

    corner: str
    folder: Path
    header: Path
    netlists: list
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, corner=None, folder=None):
        """signoff's header and netlist when it runs the bench, else the build folder's"""
        if "SIGNOFF_HEADER" in os.environ:
            corner = os.environ.get("SIGNOFF_CORNER", corner or "tt")
            return cls(corner, Path(folder or os.environ["SIGNOFF_DIR"]),
                       Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        corner = corner or "tt"
        entry = spice.corners()[corner]
        netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
        return cls(corner, Path(folder or ROOT / "build" / "model" / corner),
                   ROOT / "build" / "corners" / f"{corner}.spice", netlists,
                   float(entry["vdd"]), float(entry["temp"]))

    def check(self):
        for path in [self.header, *self.netlists, channel_netlist()]:
            if not Path(path).exists():
                raise BenchError(f"missing {path}; run make first")
        self.folder.mkdir(parents=True, exist_ok=True)

    def has_cell(self, name):
        pattern = re.compile(rf"^\.subckt\s+{name}\s", re.M | re.I)
        return any(pattern.search(Path(path).read_text(errors="replace")) for path in self.netlists)

    def includes(self):
        return [f".include {self.header}"] + [f".include {path}" for path in self.netlists]


def channel_netlist(variant=CHANNEL):
    return ROOT / "build" / "channel" / f"channel{variant}.spice"


def run_name(name, rate):
    """Folder of a rate's bench: the name alone at 2 Gb/s, as before, else with the rate"""
    return name if rate == rates.RATE_2G else f"{name}_{rate.name}"


# Interpolation over temperature and supply


def bilinear(table, temp, vdd):
    """Interpolate table[temp end, supply end, ...] at temp and vdd, straight past the ends

    temp and vdd broadcast against the table's trailing axes.
    """
    table = np.asarray(table, dtype=float)
    u = (np.asarray(temp, dtype=float) - TEMPERATURES[0]) / (TEMPERATURES[1] - TEMPERATURES[0])
    w = (np.asarray(vdd, dtype=float) - SUPPLIES[0]) / (SUPPLIES[1] - SUPPLIES[0])
    return ((1 - u) * (1 - w) * table[0, 0] + (1 - u) * w * table[0, 1]
            + u * (1 - w) * table[1, 0] + u * w * table[1, 1])


# Driver side resistance against code


@dataclass
class LegTable:
    """Resistance of one driver side (15 unit legs) against code at the temperature and supply ends

    pull_up and pull_down are indexed [temperature end, supply end, code] in ohm.
    """

    pull_up: np.ndarray
    pull_down: np.ndarray
    source: str = "sst_leg x15"

    def __post_init__(self):
        for name in DIRECTIONS:
            table = np.asarray(self.side(name), dtype=float)
            if table.shape != (2, 2, CODES):
                raise BenchError(f"{name} table has shape {table.shape}, not (2, 2, {CODES})")
            if not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise BenchError(f"{name} table holds a resistance that is not positive")

    def side(self, direction):
        if direction not in DIRECTIONS:
            raise BenchError(f"direction {direction!r} is not pu or pd")
        return self.pull_up if direction == "pu" else self.pull_down

    def ohms(self, direction, code, temp, vdd):
        """Side resistance at integer codes, interpolated in conductance over temperature and supply"""
        code = np.asarray(code)
        if np.any((code < 0) | (code >= CODES)) or np.any(code != np.round(code)):
            raise BenchError(f"code {code!r} is outside 0..{CODES - 1}")
        conductance = 1.0 / np.asarray(self.side(direction))[:, :, code.astype(int)]
        return 1.0 / bilinear(conductance, temp, vdd)

    def nearest_code(self, direction, temp, vdd, target=50.0):
        ohms = self.ohms(direction, np.arange(CODES), temp, vdd)
        return int(np.argmin(np.abs(ohms - target)))


@dataclass
class ReplicaTable:
    """Replica leg resistances against code with the half units, at the temperature and supply ends

    leg_a (pull-up against zq) and leg_c (pull-down) are indexed
    [temperature end, supply end, half, code] with halves neutral, plus, minus;
    leg_b (pull-up, halves neutral) is [temperature end, supply end, code].
    """

    leg_a: np.ndarray
    leg_b: np.ndarray
    leg_c: np.ndarray
    source: str

    def at(self, temp, vdd):
        """Tables of zq.LegTable for the pull-up (legs A and B) and the pull-down (leg C)"""
        from jurtex import zq

        leg_a = bilinear(1.0 / self.leg_a, temp, vdd)
        leg_c = bilinear(1.0 / self.leg_c, temp, vdd)
        pull_up = zq.LegTable.from_resistance(*(1.0 / leg_a))
        pull_down = zq.LegTable.from_resistance(*(1.0 / leg_c))
        return pull_up, pull_down

    def leg_b_ohms(self, temp, vdd):
        """Leg B's resistance at each code"""
        return 1.0 / bilinear(1.0 / self.leg_b, temp, vdd)

    @classmethod
    def from_driver(cls, legs):
        """Replica taken as 15 driver legs, each half unit half a trim unit of the driver"""
        tables = []
        for direction in DIRECTIONS:
            conductance = 1.0 / legs.side(direction)
            half = (conductance[..., 1] - conductance[..., 0])[..., None] / 2
            tables.append(1.0 / np.stack([conductance, conductance + half, conductance - half], axis=2))
        return cls(tables[0], np.asarray(legs.pull_up), tables[1],
                   "sst_leg x15 with half units of half a trim unit (the replica is not built yet)")


def leg_deck(setting, temp, supplies=SUPPLIES):
    """One driver side at pad = VDD/2: pull-up and pull-down resistance at every code and supply end"""
    gates = ["gf"] + [f"gpu{k}" for k in range(4)] + [f"gpd{k}" for k in range(4)]
    lines = [f"Driver side resistance against code at {temp:g} C", *setting.includes(),
             f".temp {temp:g}", "", "* supply and pad",
             f"vsupply vdd 0 {setting.vdd}", f"vpad pad 0 {setting.vdd / 2}", "", "* gate drives"]
    lines += [f"v{gate} {gate} 0 0" for gate in gates]
    lines += ["", "* one side of the driver",
              f"xside {' '.join(gates)} pad vdd 0 sst_leg m={LEGS}",
              ".control", "set num_threads=1"]
    lines += [f"foreach supply {' '.join(f'{vdd:g}' for vdd in supplies)}",
              "  let half = $supply/2",
              "  alter vsupply dc = $supply",
              "  alter vpad dc = $&half",
              f"  foreach code {' '.join(str(code) for code in range(CODES))}"]
    for k in range(4):
        lines.append(f"    let bit{k} = floor($code/{1 << k}) - 2*floor($code/{2 << k})")
    lines += ["    * pull-ups on", "    alter vgf dc = 0"]
    lines += [f"    let level = $supply*(1 - bit{k})\n    alter vgpu{k} dc = $&level" for k in range(4)]
    lines += [f"    alter vgpd{k} dc = 0" for k in range(4)]
    lines += ["    op",
              "    let ohm = (v(vdd) - v(pad))/i(vpad)",
              f"    echo table pu {temp:g} $supply $code n $&ohm",
              "    * pull-downs on", "    alter vgf dc = $supply"]
    lines += [f"    alter vgpu{k} dc = $supply" for k in range(4)]
    lines += [f"    let level = $supply*bit{k}\n    alter vgpd{k} dc = $&level" for k in range(4)]
    lines += ["    op",
              "    let ohm = -v(pad)/i(vpad)",
              f"    echo table pd {temp:g} $supply $code n $&ohm",
              "    destroy all", "  end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_tables(text, names, halves=1):
    """Tables [temperature end, supply end, (half,) code] from the 'table' lines of a log"""
    found = table_entries(text)
    tables = {}
    for name in names:
        table = np.full((2, 2, halves, CODES), np.nan)
        for i, temp in enumerate(TEMPERATURES):
            for j, supply in enumerate(SUPPLIES):
                for h in range(halves):
                    for code in range(CODES):
                        table[i, j, h, code] = found.get((name, temp, supply, code, HALVES[h][0]), np.nan)
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            missing = int(np.count_nonzero(~np.isfinite(table) | (table <= 0)))
            raise BenchError(f"table {name}: {missing} entries missing or not a positive number")
        tables[name] = table if halves > 1 else table[:, :, 0]
    return tables


def run_deck(setting, name, text, priority=None):
    """Write and run one deck in its own folder; return its output and CPU seconds

    A lane-sized deck gives its priority, and waits for one of the machine's turns.
    """
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.fast_expansion(folder)
    (folder / "bench_cells.spice").write_text(spice.stdcells(BENCH_CELLS))
    deck = folder / f"{name}.sp"
    title, rest = text.split("\n", 1)
    deck.write_text(f"{title}\n.option num_threads=1\n{rest}")
    with spice.large_run(priority) if priority is not None else contextlib.nullcontext():
        output, seconds = _ngspice(deck, folder, name)
    report(f"blocks: {name} done, {seconds:.1f} CPU s")
    return output, seconds


def _ngspice(deck, folder, name):
    """Run one deck; the output and the messages go to separate files

    ngspice's warnings otherwise land in the middle of an echoed line.
    """
    log, messages = folder / f"{name}.log", folder / f"{name}.messages"
    with open(log, "w") as out, open(messages, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)

        # Reap the child here, since only wait4 gives its own CPU time
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    both = output + messages.read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in both or "Error:" in both:
        tail = "\n".join(both.splitlines()[-20:])
        raise BenchError(f"ngspice failed on {deck} (exit {code}):\n{tail}")
    return output, usage.ru_utime + usage.ru_stime


def measure_legs(setting):
    runs = [run_deck(setting, f"legs_{temp:g}", leg_deck(setting, temp)) for temp in TEMPERATURES]
    tables = parse_tables("".join(text for text, _ in runs), DIRECTIONS)
    return LegTable(tables["pu"], tables["pd"]), sum(seconds for _, seconds in runs)


def interpolation_error(setting, legs):
    """Largest error of the interpolated tables against the legs simulated between the ends, in percent"""
    temp, vdd = sum(TEMPERATURES) / 2, sum(SUPPLIES) / 2
    text, seconds = run_deck(setting, "legs_middle", leg_deck(setting, temp, (vdd,)))
    found = table_entries(text)
    worst = 0.0
    for direction in DIRECTIONS:
        for code in range(CODES):
            key = (direction, temp, round(vdd, 6), code, "n")
            if key not in found:
                raise BenchError(f"the middle leg run gave no {direction} resistance at code {code}")
            error = abs(legs.ohms(direction, code, temp, vdd) / found[key] - 1)
            worst = max(worst, float(error))
    return 100 * worst, seconds


# Replica legs


REPLICA_PORTS = ("rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pd0 rep_pd1 rep_pd2 rep_pd3 pu_en pd_en "
                 "pu_plus pu_minus pd_plus pd_minus zq sense vdd vss")

# Codes at which the half units are measured; the rest are interpolated between them
HALF_CODES = (0, 15)


def replica_deck(setting, temp):
    """Leg A against zq held at VDD/2, then legs B and C from the supply current and the midpoint"""
    inputs = [f"rep_pu{k}" for k in range(4)] + [f"rep_pd{k}" for k in range(4)]
    inputs += ["pu_en", "pd_en", "pu_plus", "pu_minus", "pd_plus", "pd_minus"]
    lines = [f"Replica legs against code at {temp:g} C", *setting.includes(), f".temp {temp:g}", "",
             "* supply and zq", f"vsupply vdd 0 {setting.vdd}", f"vzq zq 0 {setting.vdd / 2}", "",
             "* logic levels"]
    lines += [f"v{name} {name} 0 0" for name in inputs]
    lines += ["", "* replica, its sense into nothing but a probe",
              f"xreplica {REPLICA_PORTS.replace(' vss', ' 0')} replica",
              ".option klu",
              ".control", "set num_threads=1",
              f"foreach supply {' '.join(f'{vdd:g}' for vdd in SUPPLIES)}",
              "  let half = $supply/2",
              "  alter vsupply dc = $supply",
              "  alter vzq dc = $&half"]

    def set_code(prefix, variable):
        out = []
        for k in range(4):
            out.append(f"    let level = $supply*(floor(${variable}/{1 << k}) - 2*floor(${variable}/{2 << k}))")
            out.append(f"    alter v{prefix}{k} dc = $&level")
        return out

    def set_halves(leg, half):
        plus = "$supply" if half == "plus" else "0"
        minus = "$supply" if half == "minus" else "0"
        return [f"    alter v{leg}_plus dc = {plus}", f"    alter v{leg}_minus dc = {minus}"]

    def sweep(name, leg, prefix, variable, codes, halves, resistance):
        out = []
        for half in halves:
            out += [f"  foreach {variable} {' '.join(str(code) for code in codes)}"]
            out += set_code(prefix, variable)
            out += set_halves(leg, half) if leg else []
            out += ["    op", f"    let ohm = {resistance}",
                    f"    echo table {name} {temp:g} $supply ${variable} {half[0]} $&ohm",
                    "    destroy all", "  end"]
        return out

    # Leg A: current into zq at VDD/2
    lines += ["  alter vpu_en dc = $supply", "  alter vpd_en dc = 0"]
    lines += sweep("leg_a", "pu", "rep_pu", "pu_code", range(CODES), HALVES[:1], "(v(vdd) - v(zq))/i(vzq)")
    lines += sweep("leg_a", "pu", "rep_pu", "pu_code", HALF_CODES, HALVES[1:], "(v(vdd) - v(zq))/i(vzq)")
    lines += ["  alter vpu_plus dc = 0", "  alter vpu_minus dc = 0",
              "  alter vpu_en dc = 0", "  alter vpd_en dc = $supply"]

    # Legs B and C: supply current and the midpoint at sense
    lines += ["  set pd_code = 7"] + [line[2:] for line in set_code("rep_pd", "pd_code")]
    lines += sweep("leg_b", "", "rep_pu", "pu_code", range(CODES), HALVES[:1], "(v(vdd) - v(sense))/(-i(vsupply))")
    lines += ["  set pu_code = 7"] + [line[2:] for line in set_code("rep_pu", "pu_code")]
    lines += sweep("leg_c", "pd", "rep_pd", "pd_code", range(CODES), HALVES[:1], "v(sense)/(-i(vsupply))")
    lines += sweep("leg_c", "pd", "rep_pd", "pd_code", HALF_CODES, HALVES[1:], "v(sense)/(-i(vsupply))")
    lines += ["  alter vpd_plus dc = 0", "  alter vpd_minus dc = 0", "  alter vpd_en dc = 0",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fill_halves(found, name, halves=3):
    """Leg resistance [temperature end, supply end, half, code], the half units interpolated in code"""
    table = np.full((2, 2, halves, CODES), np.nan)
    for i, temp in enumerate(TEMPERATURES):
        for j, supply in enumerate(SUPPLIES):
            neutral = np.array([found.get((name, temp, supply, code, "n"), np.nan) for code in range(CODES)])
            table[i, j, 0] = neutral
            for h, half in enumerate(HALVES[1:halves], start=1):
                measured = np.array([found.get((name, temp, supply, code, half[0]), np.nan) for code in HALF_CODES])
                steps = np.abs(1.0 / measured - 1.0 / neutral[list(HALF_CODES)])
                step = np.interp(np.arange(CODES), HALF_CODES, steps)
                table[i, j, h] = 1.0 / (1.0 / neutral + (step if half == "plus" else -step))
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        missing = int(np.count_nonzero(~np.isfinite(table) | (table <= 0)))
        raise BenchError(f"replica table {name}: {missing} entries missing or not a positive number")
    return table


def table_entries(text):
    found = {}
    for name, temp, supply, code, half, value in TABLE_LINE.findall(text):
        try:
            found[(name, float(temp), round(float(supply), 6), int(code), half)] = float(value)
        except ValueError:
            raise BenchError(f"table line {name} {temp} {supply} {code} {half} holds {value!r}") from None
    return found


def measure_replica(setting, legs):
    if not setting.has_cell("replica"):
        report("blocks: no replica cell in the netlists, so the replica is taken as 15 driver legs")
        return ReplicaTable.from_driver(legs), 0.0
    runs = [run_deck(setting, f"replica_{temp:g}", replica_deck(setting, temp)) for temp in TEMPERATURES]
    found = table_entries("".join(text for text, _ in runs))
    leg_b = fill_halves(found, "leg_b", halves=1)[:, :, 0]
    table = ReplicaTable(fill_halves(found, "leg_a"), leg_b, fill_halves(found, "leg_c"), "replica")
    return table, sum(seconds for _, seconds in runs)


# Bench sources


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e12:.1f}p {v:.6g}" for t, v in points) + ")"


def step_source(name, node, levels, change_times, vdd, edge=100e-12):
    """PWL source that holds levels[n] from change_times[n] on, with real edges"""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, when in zip(levels[1:], levels, change_times[1:]):
        if level == previous:
            continue
        points.append((when, previous * vdd))
        points.append((when + edge, level * vdd))
    return f"v{name} {node} 0 {pwl(points)}"


def buffered(name, levels, times, vdd, node, cell="sky130_fd_sc_hd__buf_2"):
    """A logic input from a kit buffer behind a PWL"""
    return [step_source(name, f"{node}_source", levels, times, vdd),
            f"x{name}_buffer {node}_source 0 0 vdd_bench vdd_bench {node} {cell}"]


def code_levels(prefix, code, vdd):
    return [f"v{prefix}{k} {prefix}{k} 0 {vdd * ((code >> k) & 1)}" for k in range(4)]


# Driver edges


EDGE_BITS = [1] * 6 + [0] * 6 + [1] * 6 + [0] * 4
EDGE_START = 2e-9
EDGE_STEP = 5e-12


def edge_deck(setting, pu_code, pd_code, rate=rates.RATE_2G):
    """Both sides of the driver, each segment's predriver fed from a kit buffer, into pads and channel"""
    vdd = setting.vdd
    lines = ["Driver edges at the pad", *setting.includes(), ".include bench_cells.spice",
             f".include {channel_netlist()}", "",
             "* supplies", f"vdriver vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}", f"vcm rx_cm 0 {vdd / 2}",
             "", "* impedance codes"]
    lines += code_levels("pu", pu_code, vdd) + code_levels("pd", pd_code, vdd)
    codes = "pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3"
    times = [0.0] + [EDGE_START + n * rate.ui for n in range(len(EDGE_BITS))]
    for k in range(4):
        segment = 1 << k
        lines += ["", f"* segment {k}, {segment} legs a side, its input from a kit buffer as from mux4"]
        lines += buffered(f"s{k}", [0] + EDGE_BITS, times, vdd, f"s{k}", "sky130_fd_sc_hd__buf_4")
        lines += buffered(f"sb{k}", [1] + [1 - bit for bit in EDGE_BITS], times, vdd, f"sb{k}",
                          "sky130_fd_sc_hd__buf_4")
        for side, data in (("p", f"s{k}"), ("n", f"sb{k}")):
            gates = " ".join(f"{side}{k}_{gate}" for gate in
                             ["gf"] + [f"gpu{j}" for j in range(4)] + [f"gpd{j}" for j in range(4)])
            lines.append(f"xpredriver_{side}{k} {data} {codes} {gates} vdd 0 predriver m={segment}")
            lines.append(f"xleg_{side}{k} {gates} tx{side} vdd 0 sst_leg m={segment}")
    stop = EDGE_START + len(EDGE_BITS) * rate.ui + 2e-9
    lines += ["", "* pads, channel and receiver",
              f"cpadp txp 0 {PAD_FARAD}", f"cpadn txn 0 {PAD_FARAD}",
              f"xchannel txp txn rxp rxn channel{CHANNEL}",
              f"rrxp rxp rx_cm {RECEIVER_OHM}", f"rrxn rxn rx_cm {RECEIVER_OHM}",
              f"crxp rxp 0 {RECEIVER_FARAD}", f"crxn rxn 0 {RECEIVER_FARAD}",
              "", ".save v(txp) v(txn)", ".option klu",
              f".tran {EDGE_STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {EDGE_STEP * 1e12:g}p",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "linearize",
              "wrdata edges.txt v(txp) v(txn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class EdgeRecord:
    """Differential pad voltage of the edge bench; bit n's data inputs change at start + n ui"""

    times: np.ndarray
    pad: np.ndarray
    bits: np.ndarray
    start: float
    pu_code: int
    pd_code: int
    ui: float = UI


def measure_edges(setting, legs, rate=rates.RATE_2G):
    pu_code = legs.nearest_code("pu", setting.temp, setting.vdd)
    pd_code = legs.nearest_code("pd", setting.temp, setting.vdd)
    name = run_name("edges", rate)
    _, seconds = run_deck(setting, name, edge_deck(setting, pu_code, pd_code, rate))
    table = _load_table(setting.folder / name / "edges.txt", 3)
    record = EdgeRecord(table[:, 0], table[:, 1] - table[:, 2], np.array(EDGE_BITS), EDGE_START,
                        pu_code, pd_code, rate.ui)
    return record, seconds


# Stream timing and the word clock's start


def measure_timing(setting, rate, pu_code, pd_code, found=None):
    """The four streams' timing at a rate from slots.measure, its failure as a bench's"""

    # Import slots here, since slots imports this module
    from jurtex import slots

    try:
        return slots.measure(setting, rate, pu_code, pd_code, found)
    except slots.SlotError as error:
        raise BenchError(f"slot timing at {rate.name}: {error}") from None


def wclkgen_start(instance, vdd):
    """.ic line that starts wclkgen at 2 Gb/s, select window 0 opening on ck0 edges 1, 5, 9 and so on"""
    return rates.RATE_2G.wclkgen_start(instance, vdd)


def first_window():
    """Opening of word 0's select window at 2 Gb/s"""
    return rates.RATE_2G.first_window()


# Comparator offset


OFFSET_STEPS = 48
OFFSET_SPAN = 0.06
COMPARE_PERIOD = 10e-9


def comparator_deck(setting, temp):
    """Decisions on a staircase of input differences around the mid-supply reference"""
    vdd = setting.vdd
    steps = np.linspace(-OFFSET_SPAN / 2, OFFSET_SPAN / 2, OFFSET_STEPS)
    times = [0.0] + [(n + 0.5) * COMPARE_PERIOD for n in range(OFFSET_STEPS)]
    levels = [steps[0]] + list(steps)
    points = [(0.0, vdd / 2 + levels[0])]
    for level, previous, when in zip(levels[1:], levels, times[1:]):
        points += [(when, vdd / 2 + previous), (when + 100e-12, vdd / 2 + level)]
    stop = (OFFSET_STEPS + 1) * COMPARE_PERIOD
    clock_points = [(0.0, 0.0)]
    for n in range(OFFSET_STEPS):
        rise = (n + 1) * COMPARE_PERIOD
        clock_points += [(rise, 0.0), (rise + 100e-12, 1.0), (rise + COMPARE_PERIOD / 2, 1.0),
                         (rise + COMPARE_PERIOD / 2 + 100e-12, 0.0)]
    lines = [f"Comparator offset at {temp:g} C", *setting.includes(), ".include bench_cells.spice",
             f".temp {temp:g}", "",
             "* supplies", f"vsupply vdd 0 {vdd}", "",
             "* inputs behind real source impedances, the reference from a divider",
             f"vin in_source 0 {pwl(points)}", "rin in_source inp 1k",
             "rtop vdd inn 10k", "rbottom inn 0 10k", "cref inn 0 10p", "",
             "* strobe from a kit buffer",
             f"vclock clock_source 0 {pwl([(t, v * vdd) for t, v in clock_points])}",
             "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2", "",
             "xcomparator inp inn clk out outb vdd 0 comparator", "",
             "* the logic's flop and an inverter as loads, with their wires",
             "xflop clk out 0 0 vdd vdd decision sky130_fd_sc_hd__dfxtp_1",
             "xinverter outb 0 0 vdd vdd outb_load sky130_fd_sc_hd__inv_1",
             "cwire out 0 20f", "cwireb outb 0 5f", "",
             ".option klu", f".tran 10p {stop * 1e9:.1f}n 0 50p",
             ".control", "set num_threads=1", "run"]
    # Read the inputs just before each strobe and the decision while the strobe is high, each from a failing value
    for n in range(OFFSET_STEPS):
        before = (n + 1) * COMPARE_PERIOD - 0.2e-9
        sample = (n + 1) * COMPARE_PERIOD + COMPARE_PERIOD * 0.45
        lines += [f"let out{n} = -1", f"let outb{n} = -1", f"let inp{n} = -1", f"let inn{n} = -1",
                  f"meas tran out{n} find v(out) at={sample * 1e9:.3f}n",
                  f"meas tran outb{n} find v(outb) at={sample * 1e9:.3f}n",
                  f"meas tran inp{n} find v(inp) at={before * 1e9:.3f}n",
                  f"meas tran inn{n} find v(inn) at={before * 1e9:.3f}n",
                  f"echo table decision {n} $&out{n} $&outb{n} $&inp{n} $&inn{n}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_from_decisions(differences, out, outb, vdd):
    """Input offset: the midpoint between the last 0 and the first 1 on a rising staircase"""
    differences = np.asarray(differences, dtype=float)
    out = np.asarray(out, dtype=float)
    outb = np.asarray(outb, dtype=float)
    if differences.size < 4 or out.shape != differences.shape or outb.shape != differences.shape:
        raise BenchError("comparator offset needs matching decisions for at least four steps")
    if np.any(np.diff(differences) <= 0):
        raise BenchError("comparator staircase does not rise at every step")
    high = out > 0.8 * vdd
    low = out < 0.2 * vdd
    if not np.all((high & (outb < 0.2 * vdd)) | (low & (outb > 0.8 * vdd))):
        raise BenchError("a comparator decision is not at the rails or out equals outb")
    if high[0] or not high[-1]:
        raise BenchError("comparator offset lies outside the staircase")
    flip = int(np.argmax(high))
    if not np.all(high[flip:]) or np.any(high[:flip]):
        raise BenchError("comparator decisions are not monotonic on the staircase")
    return float((differences[flip - 1] + differences[flip]) / 2)


def measure_comparator(setting):
    if not setting.has_cell("comparator"):
        report("blocks: no comparator cell in the netlists, so its offset is taken as 0")
        return 0.0, "none (the comparator is not built yet)", 0.0
    log, seconds = run_deck(setting, "comparator", comparator_deck(setting, setting.temp))
    rows = re.findall(r"^table decision (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(rows) != OFFSET_STEPS:
        raise BenchError(f"comparator bench gave {len(rows)} of {OFFSET_STEPS} decisions")
    values = np.array([[float(value) for value in row[1:]] for row in rows])
    offset = offset_from_decisions(values[:, 2] - values[:, 3], values[:, 0], values[:, 1], setting.vdd)

    # The loop adds the offset to sense, so it is the negated input-referred trip point
    return -offset, "comparator bench", seconds


# Channel


@dataclass
class ChannelPorts:
    """ABCD parameters of one line of the channel netlist against frequency"""

    freqs: np.ndarray
    abcd: np.ndarray

    def __post_init__(self):
        if self.abcd.shape != (2, 2, self.freqs.size) or not np.all(np.isfinite(self.abcd)):
            raise BenchError("channel ABCD parameters are not a finite 2x2 per frequency")


def channel_deck(freqs, variant=CHANNEL):
    """Each line with its far end open and shorted, driven by a 1 V source"""
    count = freqs.size
    return "\n".join([
        f"Channel{variant} ports, AC", f".include {channel_netlist(variant)}",
        "* far ends open", "vopen open_in 0 dc 0 ac 1", "vopen_n open_in_n 0 dc 0 ac 1",
        f"xopen open_in open_in_n open_out open_out_n channel{variant}",
        "ropen open_out 0 1e12", "ropen_n open_out_n 0 1e12",
        "* far ends shorted", "vshort short_in 0 dc 0 ac 1", "vshort_n short_in_n 0 dc 0 ac 1",
        f"xshort short_in short_in_n short_out short_out_n channel{variant}",
        "vsense short_out 0 dc 0", "vsense_n short_out_n 0 dc 0",
        ".control", "set num_threads=1",
        f"ac lin {count} {freqs[0]:.9g} {freqs[-1]:.9g}",
        "set wr_singlescale",
        "wrdata ports.txt v(open_out) i(vopen) i(vsense) i(vshort) v(open_out_n) i(vopen_n) i(vsense_n) i(vshort_n)",
        ".endc", ".end"]) + "\n"


def ports_from_table(table):
    """ABCD of the two lines, averaged, from the open and shorted runs"""
    freqs = table[:, 0]
    columns = table[:, 1::2] + 1j * table[:, 2::2]
    matrices = []
    for offset in (0, 4):
        open_out, open_in, short_out, short_in = (columns[:, offset + k] for k in range(4))
        # A source's current reads negative when it delivers
        a = 1.0 / open_out
        c = -open_in / open_out
        b = 1.0 / short_out
        d = -short_in / short_out
        matrices.append(np.array([[a, b], [c, d]]))
    return ChannelPorts(freqs, (matrices[0] + matrices[1]) / 2)


def model_freqs(rate=rates.RATE_2G):
    """Frequencies of the far-end model's FFT grid, STEPS_PER_UI steps a UI over SPAN_UI UI of the rate"""
    return np.fft.rfftfreq(STEPS_PER_UI * SPAN_UI, rate.ui / STEPS_PER_UI)


def measure_channel(setting, variant=CHANNEL, rate=rates.RATE_2G):
    """ABCD of the channel netlist on the rate's model grid, from an ngspice AC run in its own folder"""
    if not channel_netlist(variant).exists():
        raise BenchError(f"missing {channel_netlist(variant)}; run make first")
    freqs = model_freqs(rate)
    name = run_name("channel" if variant == CHANNEL else f"channel{variant}", rate)
    _, seconds = run_deck(setting, name, channel_deck(freqs, variant))
    table = _load_table(setting.folder / name / "ports.txt", 17)
    if table.shape[0] != freqs.size or not np.allclose(table[:, 0], freqs, rtol=1e-6, atol=1.0):
        raise BenchError("channel AC run did not return the model's frequency grid")
    return ports_from_table(table), seconds


# All benches of one corner


@dataclass
class Blocks:
    """Every parameter that the model takes from block benches at one corner"""

    corner: str
    vdd: float
    temp: float
    legs: LegTable
    replica: ReplicaTable
    edges: EdgeRecord
    slots: "slots.StreamTiming"
    offset_volt: float
    offset_source: str
    channel: ChannelPorts
    cpu_seconds: dict = field(default_factory=dict)
    interpolation_pct: float = 0.0
    rate: rates.Rate = rates.RATE_2G

    def summary(self):
        """Figure lines of the block benches"""
        lines = [f"blocks: at {self.rate.bit_rate / 1e9:g} Gb/s, UI {self.rate.ui * 1e12:.1f} ps"]
        for direction in DIRECTIONS:
            for i, temp in enumerate(TEMPERATURES):
                for j, vdd in enumerate(SUPPLIES):
                    ohms = self.legs.side(direction)[i, j]
                    lines.append(f"blocks: {direction} side at {temp:g} C, {vdd:g} V: code 0 {ohms[0]:.2f} ohm, "
                                 f"code 15 {ohms[-1]:.2f} ohm")
        lines.append(f"blocks: replica from {self.replica.source}")
        lines += self.slots.summary() if self.slots else ["blocks: slot timing not yet run"]
        lines.append(f"blocks: comparator offset {self.offset_volt * 1e3:.2f} mV ({self.offset_source})")
        lines.append(f"blocks: CPU {sum(self.cpu_seconds.values()):.1f} s "
                     + ", ".join(f"{name} {seconds:.1f}" for name, seconds in self.cpu_seconds.items()))
        return lines


def characterise(setting, rate=rates.RATE_2G, timing=True):
    """Run every block bench at the setting's corner, the slot bench, edges and channel at the rate"""
    return characterise_rates(setting, (rate,), timing=timing)[rate.name]


def characterise_rates(setting, chosen, workers=2, timing=True):
    """Blocks at each chosen rate, the benches that no rate bears on run once

    The legs run first, since the other benches take their codes; the rest run
    on workers ngspice processes at once, the long slot runs first. The edge
    bench runs at the first rate only: its bits hold six UI, so each edge starts
    from rest at either rate, and the record carries its own UI. Without timing the
    four-stream slot runs are left for with_timing, so a bench can run them beside its own.
    """
    setting.check()
    names = ", ".join(f"{rate.bit_rate / 1e9:g} Gb/s" for rate in chosen)
    report(f"blocks: benches at {setting.corner} in {setting.folder}, {names}")
    legs, legs_seconds = measure_legs(setting)
    middle_error, middle_seconds = interpolation_error(setting, legs)
    legs_seconds += middle_seconds
    pu_code = legs.nearest_code("pu", setting.temp, setting.vdd)
    pd_code = legs.nearest_code("pd", setting.temp, setting.vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        slot_runs = [pool.submit(measure_timing, setting, rate, pu_code, pd_code) if timing else None
                     for rate in chosen]
        channel_runs = [pool.submit(measure_channel, setting, CHANNEL, rate) for rate in chosen]
        edge_run = pool.submit(measure_edges, setting, legs, chosen[0])
        replica_run = pool.submit(measure_replica, setting, legs)
        offset_run = pool.submit(measure_comparator, setting)
        replica, replica_seconds = replica_run.result()
        offset, offset_source, offset_seconds = offset_run.result()
        edges, edge_seconds = edge_run.result()
        found = {}
        for rate, slots_run, channel_run in zip(chosen, slot_runs, channel_runs):
            stream_timing, slot_seconds = slots_run.result() if timing else (None, 0.0)
            channel_ports, channel_seconds = channel_run.result()
            seconds = {"legs": legs_seconds, "replica": replica_seconds, "edges": edge_seconds,
                       "slots": slot_seconds, "channel": channel_seconds, "comparator": offset_seconds}
            found[rate.name] = Blocks(setting.corner, setting.vdd, setting.temp, legs, replica, edges,
                                      stream_timing, offset, offset_source, channel_ports, seconds, middle_error, rate)
    return found


def with_timing(setting, parts, found=None):
    """The parts with the four streams' slot timing at their rate, from the slot run on the parts' own codes

    found is the bench's framing at the rate, or None to run the framing deck with the slots.
    """
    pu_code = parts.legs.nearest_code("pu", setting.temp, setting.vdd)
    pd_code = parts.legs.nearest_code("pd", setting.temp, setting.vdd)
    stream_timing, seconds = measure_timing(setting, parts.rate, pu_code, pd_code, found)
    return replace(parts, slots=stream_timing, cpu_seconds={**parts.cpu_seconds, "slots": seconds})


# Helpers


def _load_table(path, columns):
    if not Path(path).exists():
        raise BenchError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds {table.shape} values, not rows of {columns} finite numbers")
    return table

