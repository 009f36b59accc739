"""Block testbench runs"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jurtex import spice  # noqa: E402

FAILURES = re.compile(r"^failures\s*=\s*(\S+)\s*$", re.M)
CORNER_INCLUDE = re.compile(r"^\.include\s+corner\.spice\s*$", re.M | re.I)

# ngspice reports a measure that finds no crossing as an error; the decks count those themselves
MEASURE_ERROR = re.compile(r"^Error: measure ", re.M)
FATAL = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|[Tt]imestep too small|"
                   r"no such vector|could not find|[Uu]nknown (sub)?circuit|[Uu]ndefined", re.M)


def parse_point(text):
    """A corner of the locked limits, or NAME:PROCESS:VDD:TEMP:PASSIVES for a crossing"""
    fields = text.split(":")
    if len(fields) == 1:
        if text not in spice.corners():
            raise ValueError(f"unknown corner {text}")
        return text, spice.header(text)
    if len(fields) != 5:
        raise ValueError(f"a crossing needs NAME:PROCESS:VDD:TEMP:PASSIVES, not {text}")
    name, process, vdd, temp, passives = fields
    if process not in ("tt", "ss", "ff", "sf", "fs") or passives not in ("typ", "high", "low"):
        raise ValueError(f"bad process or passives in {text}")
    return name, spice.header("tt", temp=float(temp), vdd=float(vdd), process=process,
                              res=passives, cap=passives, label=name)


def judge(returncode, text):
    """Failure count of one run, or the reason the run itself failed"""
    if returncode != 0:
        return None, f"ngspice exit {returncode}"
    for line in text.splitlines():
        if FATAL.search(line) and not MEASURE_ERROR.match(line):
            return None, f"ngspice error: {line.strip()}"
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        return None, f"{len(counts)} lines of failures = N"
    try:
        value = float(counts[0])
    except ValueError:
        return None, f"unparsed failure count {counts[0]}"
    if value != int(value) or value < 0:
        return None, f"unparsed failure count {counts[0]}"
    return int(value), None


def with_corner(text):
    """The deck with the corner's header included after its title

    A sign-off deck gets its models and supply from signoff, so it carries no include of
    corner.spice, and one is added here.
    """
    if CORNER_INCLUDE.search(text):
        return text
    title, _, body = text.partition("\n")
    return f"{title}\n.include corner.spice\n{body}"


def run(point, header, deck, folder):
    """One deck at one point in its own folder; return the failure count or the reason"""
    run_folder = folder / point / deck.stem
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "corner.spice").write_text(header)
    run_deck = run_folder / deck.name
    run_deck.write_text(with_corner(deck.read_text()))

    # Find the project's files from the run folder, and expand kit devices quickly
    (run_folder / ".spiceinit").write_text(f"set ngbehavior=hs\nset sourcepath = ( {ROOT} )\n")
    log = run_folder / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=run_folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    count, reason = judge(result.returncode, text)
    figures = [line for line in text.splitlines() if re.match(r"^[a-z0-9_]+ = \S+$", line)]
    return count, reason, figures, log


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "blocks"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--points", nargs="+", required=True)
    parser.add_argument("decks", nargs="+")
    args = parser.parse_args(argv)

    # Decks take the kit's standard cells from PDK_ROOT, and so do the corner headers
    if not os.environ.get("PDK_ROOT"):
        print("blocks: PDK_ROOT is not set; it must name the folder that holds sky130A")
        return 1
    if not (Path(os.environ["PDK_ROOT"]) / "sky130A").is_dir():
        print(f"blocks: PDK_ROOT={os.environ['PDK_ROOT']} holds no sky130A")
        return 1

    points = [parse_point(text) for text in args.points]
    decks = [Path(deck) for deck in args.decks]
    missing = [str(deck) for deck in decks if not deck.is_file()]
    if missing:
        print(f"blocks: missing decks {' '.join(missing)}")
        return 1
    jobs = [(name, header, deck) for name, header in points for deck in decks]
    print(f"blocks: {len(jobs)} runs, {args.jobs} at a time, in {args.folder}", flush=True)

    # Run the decks, reporting each as it ends
    bad = 0

    def one(job):
        name, header, deck = job
        return job, run(name, header, deck, Path(args.folder))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (name, _, deck), (count, reason, figures, log) in pool.map(one, jobs):
            if reason:
                verdict = f"FAILED TO RUN ({reason}), log {log}"
                bad += 1
            elif count:
                verdict = f"{count} failures, log {log}"
                bad += 1
            else:
                verdict = "0 failures"
            print(f"blocks: {name} {deck.stem}: {verdict}", flush=True)
            for line in figures:
                print(f"  {line}")

    print(f"blocks: {bad} of {len(jobs)} runs failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
