#!/usr/bin/env python3
"""Logic bench"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
TOPLEVEL = "jurtex_logic"
SOURCES = ["rtl/jurtex_regs.sv", "rtl/jurtex_prbs.sv", "rtl/jurtex_ffe.sv", "rtl/jurtex_seq.sv",
           "rtl/jurtex_zcal.sv", "rtl/jurtex_logic.sv"]
TEST_MODULE = "logic_cases"
SEED = 1

# Every case of tb/logic_cases.py, in the order run
CASES = ["ffe_modes", "ffe_modes_3g", "prbs_sources", "prbs_sources_3g", "rate_change", "bring_up",
         "steady_input", "rail_hold", "code_zero_drift", "codes_still_in_comparisons", "resistor_open",
         "resistor_short", "word_boundary_updates", "rail_pressure", "phase_time_out"]


def report(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    # Build
    report(f"logic: building {TOPLEVEL} with Icarus in {folder}")
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOPLEVEL,
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")

    # Simulate every case
    report(f"logic: running {len(CASES)} cases")
    start = time.process_time()
    # The runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "model")]
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim",
                test_dir=folder, seed=SEED, testcase=CASES,
                extra_env={"LOGIC_RESULTS": str(results), "COCOTB_LOG_LEVEL": "INFO"})
    report(f"logic: simulation done")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal" / "logic")))
    folder = parser.parse_args().folder.resolve()

    try:
        results = run(folder)
        lines = results.read_text().splitlines()
    except Exception as error:
        report(f"logic: the simulation could not run: {error}")
        return 1

    # Count the cases
    seen = {}
    for line in lines:
        record = json.loads(line)
        seen[record["case"]] = record
    failures = 0
    for name in CASES:
        record = seen.get(name)
        if record is None:
            report(f"logic: case {name} did not finish")
            failures += 1
            continue
        state = "pass" if not record["failures"] else f"FAIL ({len(record['failures'])})"
        report(f"logic: case {name}: {state}")
        for message in record["failures"][:5]:
            report(f"logic:   {message}")
        for figure, value in record["figures"].items():
            report(f"{figure} = {value:.3f}")
        failures += bool(record["failures"])

    report(f"failures = {failures}")
    report(f"cases = {len(CASES)}")
    return 1 if len(seen) < len(CASES) else 0


if __name__ == "__main__":
    sys.exit(main())
