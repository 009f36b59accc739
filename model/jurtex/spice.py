"""Corner headers and ngspice runs"""

import contextlib
import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jurtex.limits.toml"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

MODEL_FILES = [
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
]

RESISTOR_FILE = {"typ": "nom", "high": "high", "low": "low"}
RESCAP_FILE = {"typ": "typical", "high": "high", "low": "low"}


# Lane-sized ngspice processes at once on this machine
# A lane, slot or serialiser deck holds 2 to 2.9 GB, so five of them fit a 24 GB machine beside
# the flow's build, the driver bench, a drawn block's sign-off, the flop decks and the benches'
# own Python. Every bench on the machine, in every sign-off and copy, takes its turn through the
# same lock folder.
LARGE_RUNS = 5
LARGE_RUN_FOLDER = Path("/tmp/jurtex-large-runs")
POLL_SECONDS = 2.0

# Turn order of lane-sized runs: the 3 Gb/s lane's chain is the longest, the slot runs wait longest
CRITICAL, LANE, SIDE = 2, 1, 0


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners():
    """Corners of the locked limits, keyed by name"""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    result = {}
    for corner in table["corner"]:
        entry = dict(corner)
        entry.setdefault("res", "typ")
        entry.setdefault("cap", "typ")
        result[entry["name"]] = entry
    return result


def header(name, temp=None, vdd=None, process=None, res=None, cap=None, label=None):
    """Model includes, temperature and supply of one corner, as signoff writes them

    Any of temp, vdd, process, res and cap given here replaces the corner's own, for the
    crossed corners; label then names the result.
    """
    corner = corners()[name]
    combined = pdk_root() / "sky130A/libs.tech/combined"
    process = corner["process"] if process is None else process
    res = corner["res"] if res is None else res
    cap = corner["cap"] if cap is None else cap
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    lines = [f"* {name}" if label is None else
             f"* {label}: {process}, res {res}, cap {cap}, {vdd} V, {temp} C"]
    lines += [f".param {p}={v}" for p, v in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                              ("corner_factor", 1), ("process_mc_factor", 1),
                                              ("mismatch_factor", 1))]
    parameters = [f"continuous/parameters_fet_{process}.spice",
                  f"continuous/parameters_res_{RESISTOR_FILE[res]}.spice",
                  f"continuous/parameters_cap_{RESISTOR_FILE[cap]}.spice"]
    rescap = f"rescap/res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}"
    legacy = [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    lines += [f".include {combined / part}" for part in parameters + MODEL_FILES + legacy]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def stdcells(names):
    """Only the named kit standard cells, since expanding the whole library costs minutes"""
    text = (pdk_root() / STDCELLS).read_text()
    found = {}
    for block in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I):
        name = block.group(1)
        if name in names:
            found[name] = block.group(0)
    missing = sorted(set(names) - set(found))
    if missing:
        raise RuntimeError(f"kit standard cells not found: {', '.join(missing)}")
    return "\n".join(found[name] for name in names) + "\n"


def fast_expansion(folder):
    """Let ngspice expand the kit's subcircuits in its HSPICE mode

    Plain ngspice expands the kit's binned transistor subcircuits in a time that grows
    with the square of their count, about four minutes for a lane. The HSPICE mode takes
    seconds, and an inverter, a kit buffer and 15 legs gave identical operating points in both.
    """
    (Path(folder) / ".spiceinit").write_text("set ngbehavior=hs\n")


# Lines of ngspice's rusage report that the CPU figure needs
STATISTICS = {
    "analysis_seconds": "Total analysis time (seconds)",
    "transient_seconds": "Transient analysis time",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


class StatisticsError(Exception):
    pass


@dataclass
class RunStatistics:
    """ngspice's own accounting of one run, from `rusage all` after the analysis

    ngspice times its analyses by the clock, not by the CPU, so on a loaded machine
    these seconds run ahead of the process's CPU time that run() returns.
    """

    analysis_seconds: float
    transient_seconds: float
    accepted: int
    rejected: int


def per_bit(cpu_seconds, bits):
    """CPU seconds a simulated bit"""
    if not isinstance(bits, int) or bits < 1:
        raise StatisticsError(f"CPU a bit needs a positive count of bits, not {bits!r}")
    if not (math.isfinite(cpu_seconds) and cpu_seconds > 0):
        raise StatisticsError(f"CPU time {cpu_seconds!r} is not a positive time")
    return cpu_seconds / bits


def run_statistics(log):
    """Analysis time and time-point counts of the last rusage report in a log

    Each name must appear in the last report exactly once with one number after
    its '=', since a run that stopped early prints a shorter report or none.
    """
    start = log.rfind("Total elapsed time")
    if start < 0:
        raise StatisticsError("the log holds no rusage report")
    report = log[start:]
    values = {}
    for field, name in STATISTICS.items():
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", report, re.M)
        if len(found) != 1:
            raise StatisticsError(f"the rusage report holds {len(found)} lines of '{name}', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise StatisticsError(f"'{name}' reads {found[0]!r}, not a number") from None
        if not (value >= 0 and value != float("inf")):
            raise StatisticsError(f"'{name}' reads {found[0]!r}, not a count or a time")
        values[field] = value
    for field in ("accepted", "rejected"):
        if values[field] != int(values[field]):
            raise StatisticsError(f"{STATISTICS[field]} reads {values[field]!r}, not a whole count")
        values[field] = int(values[field])
    if values["accepted"] < 1 or values["analysis_seconds"] <= 0:
        raise StatisticsError("the rusage report shows no accepted time point or no analysis time")
    if values["transient_seconds"] > values["analysis_seconds"]:
        raise StatisticsError("the transient took longer than the whole analysis")
    return RunStatistics(**values)


def _waiting_above(folder, priority):
    """Whether a live process waits for a turn at a higher priority than this one"""
    for path in folder.glob("waiting-*"):
        try:
            level, pid = (int(part) for part in path.name.split("-")[1:3])
            os.kill(pid, 0)
        except ProcessLookupError:
            path.unlink(missing_ok=True)
            continue
        except (ValueError, PermissionError):
            continue
        if level > priority:
            return True
    return False


@contextlib.contextmanager
def large_run(priority, folder=None, runs=None):
    """Hold one of the machine's turns for a lane-sized run; a turn goes first to the highest priority waiting

    Each turn is an exclusive lock on its own file, which the kernel frees if the process dies.
    """
    folder = Path(folder or LARGE_RUN_FOLDER)
    runs = runs or LARGE_RUNS
    folder.mkdir(parents=True, exist_ok=True)
    marker = folder / f"waiting-{priority}-{os.getpid()}-{threading.get_ident()}"
    marker.touch()
    try:
        while True:
            if not _waiting_above(folder, priority):
                for index in range(runs):
                    handle = open(folder / f"turn{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    marker.unlink(missing_ok=True)
                    try:
                        yield index
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(POLL_SECONDS)
    finally:
        marker.unlink(missing_ok=True)


def run(deck, folder, priority=None):
    """Run one ngspice deck in batch mode; return its log and the CPU seconds it used

    A lane-sized deck gives its priority, and waits for one of the machine's turns.
    """
    with large_run(priority) if priority is not None else contextlib.nullcontext():
        return _run(deck, folder)


def _run(deck, folder):
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)

        # Reap the child here, since only wait4 gives its own CPU time
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    failed = proc.returncode != 0 or "simulation(s) aborted" in text or "Error:" in text
    if failed:
        tail = "\n".join(text.splitlines()[-30:])
        raise RuntimeError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    return text, usage.ru_utime + usage.ru_stime


# Netlist text


def logical_lines(text):
    """Lines with their continuations joined, comments dropped"""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def main(argv):
    if len(argv) in (2, 3) and argv[0] == "header":
        temp = float(argv[2]) if len(argv) == 3 else None
        sys.stdout.write(header(argv[1], temp=temp))
        return 0
    print("usage: python -m jurtex.spice header CORNER [TEMP]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
