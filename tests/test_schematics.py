"""Generated clock schematics"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "xschem" / "generator" / "clock_cells.py"
CELLS = ["clkbuf", "wclkgen", "codereg", "pulsegen"]


def test_clock_schematics_match_their_generator(tmp_path):
    print("regenerating the clock schematics")
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    for cell in CELLS:
        committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
        assert (tmp_path / f"{cell}.sch").read_text() == committed, (
            f"xschem/{cell}.sch differs from what its generator writes")
