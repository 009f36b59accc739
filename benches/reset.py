#!/usr/bin/env python3
"""Reset test of the logic in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tb" / "reset_tb.sv"

# Both edges of every word that reset_tb checks, at 2 Gb/s and then at 3 Gb/s
CHECKED_EDGES = 4000

RESULT = re.compile(r"^reset_tb: result checked_edges (\d+) unknown_bits (\d+)$", re.MULTILINE)


class ResetBenchError(Exception):
    pass


def report(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def run(folder, rtl):
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise ResetBenchError(f"no SystemVerilog sources in {rtl}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    # Compile with the Icarus on PATH
    report(f"reset: compiling {len(sources)} sources from {rtl} and {TESTBENCH.name}")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)]
                              + [str(source) for source in sources],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{compiled.stderr}")

    # Simulate
    report("reset: simulating")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "simulation.log").write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        if line.startswith("reset_tb:"):
            report(line.replace("reset_tb:", "reset:", 1))
    if ran.returncode != 0:
        raise ResetBenchError(f"vvp exited with {ran.returncode}:\n{ran.stderr}")
    return unknown_outputs(ran.stdout)


def unknown_outputs(log):
    """Unknown output bits summed over the checked edges, from reset_tb's result line"""
    results = RESULT.findall(log)
    if len(results) != 1:
        raise ResetBenchError(f"expected one result line from reset_tb, found {len(results)}")
    edges, unknown = (int(value) for value in results[0])
    if edges != CHECKED_EDGES:
        raise ResetBenchError(f"reset_tb checked {edges} edges, not {CHECKED_EDGES}")
    return unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    arguments = parser.parse_args()

    try:
        unknown = run(arguments.folder.resolve(), arguments.rtl.resolve())
    except (ResetBenchError, OSError) as error:
        report(f"reset: failed: {error}")
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
