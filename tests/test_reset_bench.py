"""Reset bench tests"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset.py"

specification = importlib.util.spec_from_file_location("reset_bench", BENCH)
reset_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(reset_bench)


def run_bench(rtl, folder):
    ran = subprocess.run([sys.executable, str(BENCH), "--rtl", str(rtl), "--folder", str(folder)],
                         capture_output=True, text=True)
    figures = [line for line in ran.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    return ran.returncode, figures, ran.stdout


def test_logic_leaves_no_unknown_output(tmp_path):
    code, figures, log = run_bench(ROOT / "rtl", tmp_path)
    assert code == 0, log
    assert figures == ["unknown_outputs = 0"]


def test_taps_without_reset_give_unknown_outputs(tmp_path):
    # Taps left unknown after reset make every sym bit unknown until they are written
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    registers = rtl / "jurtex_regs.sv"
    text = registers.read_text()
    for tap in range(8):
        assert f"      taps[{tap}] <= " in text
        text = text.replace(f"      taps[{tap}] <= ", f"      // taps[{tap}] <= ", 1)
    registers.write_text(text)

    code, figures, log = run_bench(rtl, tmp_path / "run")
    assert code == 0, log
    assert len(figures) == 1
    assert int(figures[0].split(" = ")[1]) > 64 * 1000


def test_missing_sources_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    code, figures, _ = run_bench(tmp_path / "rtl", tmp_path / "run")
    assert code != 0 and figures == []


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "jurtex_regs.sv").write_text("module jurtex_regs (\n")
    code, figures, _ = run_bench(rtl, tmp_path / "run")
    assert code != 0 and figures == []


def test_result_line_is_read_strictly():
    good = "reset_tb: result checked_edges 4000 unknown_bits 17\n"
    assert reset_bench.unknown_outputs("reset_tb: started\n" + good) == 17
    for log in ("", good.replace("4000", "2000"), good + good,
                good.replace("unknown_bits 17", "unknown_bits x")):
        with pytest.raises(reset_bench.ResetBenchError):
            reset_bench.unknown_outputs(log)
