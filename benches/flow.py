#!/usr/bin/env python3
"""Logic through the kit's stock OpenROAD flow"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import launch  # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "jurtex_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast", "cold")
CHECKS = ("setup", "hold")
EDGES = ("fall", "rise")

# sym leaves registers on their own clock port, which the top ties to wclk
SYM_CLOCK = "wclk_sym"

# The locked setup and hold rows judge the worst of slow and fast, and one row the cold view alone
BOUNDING = ("slow", "fast")
COLD = "cold"

SLACK_LINE = re.compile(r"^corner (\S+) (\S+) worst_slack (\S+)$")
CLOCK_OUTPUT_LINE = re.compile(r"^corner (\S+) clock (\S+) edge (\S+) earliest (\S+) latest (\S+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_END = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                "-rise", "-fall"}


class FlowBenchError(Exception):
    pass


def report(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def worst(values):
    """Lowest of the slacks"""
    values = list(values)
    if not values:
        raise FlowBenchError("no slack to pick from")
    return min(values)


def number(value, line):
    """Finite time in ns from a report line"""
    try:
        time = float(value)
    except ValueError:
        raise FlowBenchError(f"unparsed time: {line!r}") from None

    # An unconstrained path reports an infinite time
    if not math.isfinite(time) or abs(time) > 1e6:
        raise FlowBenchError(f"no constrained path behind {line!r}")
    return time


def parse_slacks(text):
    """Worst slack of each corner and check from the routed timing report"""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowBenchError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowBenchError(f"unknown corner or check: {line!r}")
        if (corner, check) in slacks:
            raise FlowBenchError(f"slack of {corner} {check} given twice")
        slacks[(corner, check)] = number(value, line)
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowBenchError(f"no {check} slack at corner {corner}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the bounding corners, and the cold setup slack"""
    figures = {check: worst(slacks[(corner, check)] for corner in BOUNDING) for check in CHECKS}
    figures["cold_setup"] = slacks[(COLD, "setup")]
    return figures


def parse_clock_outputs(text):
    """Earliest and latest clock-to-output of sym for each corner and launch edge of the sym clock"""
    times = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CLOCK_OUTPUT_LINE.match(line.strip())
        if not match:
            raise FlowBenchError(f"unparsed clock-to-output line: {line!r}")
        corner, clock, edge, earliest, latest = match.groups()
        if corner not in CORNERS or edge not in EDGES:
            raise FlowBenchError(f"unknown corner or edge: {line!r}")
        if clock != SYM_CLOCK:
            raise FlowBenchError(f"clock-to-output from {clock}, not {SYM_CLOCK}: {line!r}")
        if (corner, edge) in times:
            raise FlowBenchError(f"clock-to-output of {corner} {edge} given twice")
        earliest, latest = number(earliest, line), number(latest, line)

        # A clock-to-output holds the clock tree and a register, so it is never zero
        if not 0 < earliest <= latest:
            raise FlowBenchError(f"clock-to-output out of order or not positive: {line!r}")
        times[(corner, edge)] = (earliest, latest)
    for corner in CORNERS:
        for edge in EDGES:
            if (corner, edge) not in times:
                raise FlowBenchError(f"no clock-to-output of sym at corner {corner} edge {edge}")
    return times


def parse_derate(sdc):
    """Smallest derate in percent over cells and nets, early and late, from write_sdc's lines"""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        unknown = set(flags) - DERATE_FLAGS
        if unknown or len(values) != 1:
            raise FlowBenchError(f"unparsed derate line: {line!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowBenchError(f"unparsed derate factor: {line!r}") from None

        # Expand the flags to what the line covers, as the timer does
        edges = [flag[1:] for flag in ("-early", "-late") if flag in flags]
        if len(edges) != 1:
            raise FlowBenchError(f"derate line without one of -early and -late: {line!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in flags]
        if "-cell_check" in flags and not kinds:
            continue
        kinds = kinds or ["cell_delay", "net_delay"]
        paths = [path for path in ("data", "clock") if "-" + path in flags] or ["data", "clock"]
        transitions = [edge for edge in ("rise", "fall") if "-" + edge in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for transition in transitions:
                    factors[(edges[0], kind, path, transition)] = factor

    # Take the margin of each case; one left out has none
    margins = []
    for edge in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                for transition in ("rise", "fall"):
                    factor = factors.get((edge, kind, path, transition), 1.0)
                    margins.append(1.0 - factor if edge == "early" else factor - 1.0)
    return 100.0 * min(margins)


def parse_route_violations(log):
    """Violations left after the detailed router's last iteration"""
    counts = list(VIOLATIONS_LINE.finditer(log))
    if not counts:
        raise FlowBenchError("the detailed route log gives no violation count")

    # Check that the router's last pass finished after its last count
    ends = [match.start() for match in ROUTE_END.finditer(log)]
    if not ends or ends[-1] < counts[-1].start():
        raise FlowBenchError("the detailed route log ends inside a routing pass")
    return int(counts[-1].group(1))


def check_launch_table(times, table=launch.TABLE):
    """Hold the lane's launch table to the routed logic that it stands for"""
    try:
        launch.check(times, table)
    except launch.LaunchError as error:
        raise FlowBenchError(str(error)) from None


def read(path):
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text()


def run(work, folder):
    # Run the flow to routing where its folder lacks a finished run, then the routed timing report
    report(f"flow: running {RUN_SCRIPT.relative_to(ROOT)} in {work}")
    ran = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "flow.log").write_text(ran.stdout)
    for line in ran.stdout.splitlines():
        if line.startswith("flow:"):
            report(line)
    if ran.returncode != 0:
        tail = "\n".join(ran.stdout.splitlines()[-20:])
        raise FlowBenchError(f"the flow exited with {ran.returncode}:\n{tail}")

    # Read the figures back
    stage = Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / stage
    logs = work / "logs" / stage
    slacks = parse_slacks(read(reports / "jurtex_slack.rpt"))
    for (corner, check), slack in sorted(slacks.items()):
        report(f"flow: {check} slack at {corner} {slack:.4f} ns")
    figures = worst_slacks(slacks)
    times = parse_clock_outputs(read(reports / "jurtex_sym_clock_output.rpt"))
    for (corner, edge), (earliest, latest) in sorted(times.items()):
        report(f"flow: sym clock-to-output at {corner} from the {edge} edge of {SYM_CLOCK} "
               f"{earliest:.4f} to {latest:.4f} ns")
    check_launch_table(times)
    report(f"flow: the lane's launch table matches the routed clock-to-output within "
           f"{launch.TOLERANCE_NS} ns")
    derate = parse_derate(read(reports / "jurtex_applied.sdc"))
    violations = parse_route_violations(read(logs / "5_2_route.log"))
    return figures, derate, violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "bench")))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / "run",
                        help="the flow's run folder, built there once for its sources")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = arguments.work.resolve()

    try:
        figures, derate, violations = run(work, folder)
    except (FlowBenchError, OSError) as error:
        report(f"flow: failed: {error}")
        return 1
    report(f"setup_slack_ns = {figures['setup']:.4f}")
    report(f"hold_slack_ns = {figures['hold']:.4f}")
    report(f"cold_setup_slack_ns = {figures['cold_setup']:.4f}")
    report(f"derate_pct = {derate:.2f}")
    report(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
