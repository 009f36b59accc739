"""Launch delay of sym from the routed logic"""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from jurtex import spice

ROOT = spice.ROOT
TABLE = Path(__file__).with_name("launch.csv")
VIEWS_SCRIPT = ROOT / "flow" / "views.tcl"
COMMAND = "PYTHONPATH=model python3 -m jurtex.launch"
EDGES = ("fall", "rise")
COLUMNS = ["corner", "view", "edge", "clock", "earliest_ns", "latest_ns"]
RUN_PREFIX = "# Flow run: "

# Time each corner of the lane at one Liberty view
# The kit has no ss view at 1.71 V or -20 C, so slow_cold takes the cold view, ss at -40 C and 1.60 V.
VIEWS = {"tt": "tt_025C_1v80", "slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "slow_cold": "ss_n40C_1v60"}

# The flow bench's slow and fast scenes time the same views as the table's slow and fast rows
CHECKED = ("slow", "fast")
TOLERANCE_NS = 0.02

SYM_LINE = re.compile(r"^views: (\S+) sym (\S+) edge of (\S+) earliest (\S+) ns latest (\S+) ns over (\d+) bits$")
SLACK_LINE = re.compile(r"^views: (\S+) setup \S+ ns hold \S+ ns$")


class LaunchError(Exception):
    pass


def report(line):
    print(line, flush=True)


def clock_to_output(earliest, latest, where):
    """Earliest and latest in ns, finite, positive and in order"""
    try:
        earliest, latest = float(earliest), float(latest)
    except ValueError:
        raise LaunchError(f"unparsed clock-to-output in {where}") from None

    # A clock-to-output holds the clock tree and a register, so it is never zero, and lands within the word
    if not (math.isfinite(earliest) and math.isfinite(latest) and 0 < earliest <= latest < 8):
        raise LaunchError(f"clock-to-output {earliest} to {latest} ns out of order or range in {where}")
    return earliest, latest


# Timing the routed logic


def parse_views(text, view):
    """Clock of sym and its earliest and latest clock-to-output per launch edge, from views.tcl's lines"""
    found = {}
    clocks = set()
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("views:"):
            continue
        if SLACK_LINE.match(line):
            continue
        match = SYM_LINE.match(line)
        if not match:
            raise LaunchError(f"unparsed views line: {line!r}")
        named, edge, clock, earliest, latest, bits = match.groups()
        if named != view or edge not in EDGES:
            raise LaunchError(f"views line of another view or edge: {line!r}")
        if edge in found:
            raise LaunchError(f"clock-to-output of the {edge} edge given twice at {view}")
        if int(bits) < 1:
            raise LaunchError(f"no sym bit behind {line!r}")
        found[edge] = clock_to_output(earliest, latest, repr(line))
        clocks.add(clock)
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise LaunchError(f"views.tcl gave no clock-to-output of the {' or '.join(missing)} edge at {view}")
    if len(clocks) != 1:
        raise LaunchError(f"sym launched by {len(clocks)} clocks at {view}")
    return clocks.pop(), found


def time_view(results, view):
    """Run views.tcl on the routed results at one Liberty view"""
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_VIEW=view)
    environment.setdefault("PDK_ROOT", str(spice.pdk_root()))
    ran = subprocess.run(["openroad", "-threads", "1", "-exit", "-no_init", str(VIEWS_SCRIPT)],
                         env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if ran.returncode != 0:
        tail = "\n".join(ran.stdout.splitlines()[-10:])
        raise LaunchError(f"openroad failed on {view} (exit {ran.returncode}):\n{tail}")
    for line in ran.stdout.splitlines():
        if line.startswith("views:"):
            report(line)
    return parse_views(ran.stdout, view)


def source(results):
    """The routed database's date and digest, which name the flow run"""
    database = Path(results) / "5_route.odb"
    if not database.is_file():
        raise LaunchError(f"missing {database}")
    digest = hashlib.sha256()
    with open(database, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    written = datetime.fromtimestamp(database.stat().st_mtime, timezone.utc)
    return f"{written:%Y-%m-%d %H:%M} UTC, sha256 {digest.hexdigest()[:16]}"


def table_text(rows, results, described, note=None):
    """The table with its header: generated, by which command, from which run"""
    command = f"{COMMAND} {results}" + (f' --note "{note}"' if note else "")
    lines = ["# Clock-to-output of sym from the routed logic, generated: do not edit by hand",
             f"# Command, from the repository's root: {command}",
             f"{RUN_PREFIX}{results}",
             f"# Routed database: 5_route.odb of {described}"]
    if note:
        lines.append(f"# Sources: {note}")
    lines += ["# Each row gives a lane corner, the Liberty view timed for it, a launch edge of the clock",
              "# that launches sym, and the earliest and latest clock-to-output in ns over the bits",
              "# launched on that edge, clock tree and the flow's derate included",
              ",".join(COLUMNS)]
    for corner in VIEWS:
        clock, found = rows[corner]
        for edge in EDGES:
            earliest, latest = found[edge]
            lines.append(f"{corner},{VIEWS[corner]},{edge},{clock},{earliest:.4f},{latest:.4f}")
    return "\n".join(lines) + "\n"


def generate(results, output=TABLE, note=None):
    results = Path(results).resolve()
    described = source(results)
    rows = {corner: time_view(results, view) for corner, view in VIEWS.items()}
    text = table_text(rows, results, described, note)

    # Read the table back, so that nothing is written that the lane can't read
    parse_table(text)
    Path(output).write_text(text)
    report(f"launch: wrote {output}")


# Reading the table


def parse_table(text):
    """Earliest and latest clock-to-output in ns for each lane corner and launch edge"""
    table = {}
    header_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(",")
        if not header_seen:
            if fields != COLUMNS:
                raise LaunchError(f"launch table line {number} is not the column header: {line!r}")
            header_seen = True
            continue
        if len(fields) != len(COLUMNS):
            raise LaunchError(f"launch table line {number} has {len(fields)} fields: {line!r}")
        corner, view, edge, clock, earliest, latest = fields
        if corner not in VIEWS or view != VIEWS[corner] or edge not in EDGES or not clock:
            raise LaunchError(f"launch table line {number} names an unknown corner, view or edge: {line!r}")
        if (corner, edge) in table:
            raise LaunchError(f"launch table gives {corner} {edge} twice")
        table[(corner, edge)] = clock_to_output(earliest, latest, f"launch table line {number}")
    if not header_seen:
        raise LaunchError("launch table has no column header")
    for corner in VIEWS:
        for edge in EDGES:
            if (corner, edge) not in table:
                raise LaunchError(f"launch table has no {corner} {edge} row")
    return table


def read(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise LaunchError(f"missing {path}; generate it with {COMMAND} RESULTS")
    return parse_table(path.read_text())


def origin(path=TABLE):
    """The flow run that the table was generated from"""
    path = Path(path)
    if not path.is_file():
        raise LaunchError(f"missing {path}; generate it with {COMMAND} RESULTS")
    for line in path.read_text().splitlines():
        if line.startswith(RUN_PREFIX):
            return line[len(RUN_PREFIX):].strip()
    raise LaunchError(f"{path} names no flow run")


def launch_delay(table, corner, edge):
    """The lane's launch delay in s after the edge at the corner"""
    if (corner, edge) not in table:
        raise LaunchError(f"launch table has no {corner} {edge} row")
    earliest, latest = table[(corner, edge)]

    # A late launch eats the setup margin of the serialiser's first rank at tt and slow, and an
    # early one the hold margin of the word before at fast, where the logic is quickest.
    chosen = earliest if corner == "fast" else latest
    return chosen * 1e-9


def delays(corner, path=TABLE):
    """Launch delay in s from each edge at the corner"""
    table = read(path)
    return {edge: launch_delay(table, corner, edge) for edge in EDGES}


def check(figures, path=TABLE):
    """Fail where the table's slow or fast clock-to-output is not that of a fresh timing report

    figures maps (corner, edge) to (earliest, latest) in ns, as the flow bench parses them.
    """
    table = read(path)
    for corner in CHECKED:
        for edge in EDGES:
            if (corner, edge) not in figures:
                raise LaunchError(f"no fresh clock-to-output of sym at {corner} from the {edge} edge")
            fresh = tuple(figures[(corner, edge)])
            if len(fresh) != 2:
                raise LaunchError(f"fresh clock-to-output at {corner} {edge} is not an earliest and a latest")
            held = table[(corner, edge)]
            for name, now, then in zip(("earliest", "latest"), fresh, held):
                if not abs(now - then) <= TOLERANCE_NS:
                    raise LaunchError(
                        f"launch table's {corner} {edge} {name} clock-to-output is {then:.4f} ns where the "
                        f"routed logic gives {now:.4f} ns; regenerate it with {COMMAND} RESULTS, "
                        f"RESULTS being the fresh run's results folder")


def main(argv):
    parser = argparse.ArgumentParser(description="Write the launch table from a routed flow run")
    parser.add_argument("results", type=Path,
                        help="the run's results folder, results/sky130hd/jurtex_logic/base")
    parser.add_argument("--output", type=Path, default=TABLE)
    parser.add_argument("--note", help="the sources of the run, for the table's header")
    args = parser.parse_args(argv)
    try:
        generate(args.results, args.output, args.note)
    except (LaunchError, OSError) as error:
        report(f"launch: failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
