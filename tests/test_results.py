"""Datasheet results reader tests"""

import shutil
from pathlib import Path

import pytest

from jurtex import results

LANE_LOG = """blocks: benches at tt in /run/spec/lane/tt/model
lane: the logic locked on the model in 3.11 us at pu_code 7, pd_code 6
lane: FFE 8tap: 0 errors in 127 bits, eye 210.1 mV by 0.680 UI
bit_errors = 0
bits_compared = 127
cpu_s_per_bit = 2.545
lane: new codes from bit 122; model eye 216.5 mV by 0.720 UI, 0 errors in 127 bits
eye_height_mv = 210.12
energy_pj_per_bit = 27.218
model_eye_width_ui = 0.7200
eye_model_error_pct = 3.03
eye_model_width_error_pct = 5.88
lane: FFE off: 3 errors in 127 bits, eye -22.6 mV by 0.000 UI
bit_errors = 3
bits_compared = 127
cpu_s_per_bit = 2.436
energy_ffe_off_pj_per_bit = 21.646
swing_ffe_off_vppd = 1.2678
pad_skew_ps = 13.68
"""

VALUES = """row,where,value,unit,netlist
prbs,slow,0.0,,schematic
prbs,slow,3.0,,schematic
eye_height,tt,210.12,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Far-end eye height | at least 90 | 190.89 | mV | slow | 190.89 | 223.14 | met on the schematic |
"""


def write_lane(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    return tmp_path


def test_lane_figures_keep_each_mode_apart(tmp_path):
    lane = results.lane_figures(write_lane(tmp_path, LANE_LOG))
    print(lane, flush=True)
    assert lane["codes"] == (7, 6)
    assert lane["modes"]["8tap"]["errors"] == 0
    assert lane["modes"]["off"]["errors"] == 3
    assert lane["modes"]["off"]["height_mv"] == -22.6
    assert lane["modes"]["8tap"]["bit_errors"] == 0 and lane["modes"]["off"]["bit_errors"] == 3
    assert lane["model_height_mv"] == 216.5
    assert lane["modes"]["8tap"]["eye_model_width_error_pct"] == 5.88


@pytest.mark.parametrize("change", [
    ("lane: FFE off: 3 errors in 127 bits, eye -22.6 mV by 0.000 UI\n", ""),
    ("pad_skew_ps = 13.68\n", ""),
    ("at pu_code 7, pd_code 6", "at pu_code seven"),
    ("eye_height_mv = 210.12", "eye_height_mv = 2l0.12"),
    ("eye_model_width_error_pct = 5.88\n", ""),
    ("eye 210.1 mV by 0.680 UI", "eye 2l0.1 mV by 0.680 UI"),
    ("model eye 216.5 mV by 0.720 UI", "model eye 216.5 mV by nan UI"),
])
def test_lane_figures_refuse_a_garbled_log(tmp_path, change):
    with pytest.raises(results.ResultsError):
        results.lane_figures(write_lane(tmp_path, LANE_LOG.replace(*change)))


def test_lane_figures_refuse_a_missing_log(tmp_path):
    with pytest.raises(results.ResultsError):
        results.lane_figures(tmp_path)


def test_values_in_the_order_of_the_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results.read_values(path)
    chosen = [value.value for value in values if value.row == "prbs"]
    assert chosen == [0.0, 3.0]
    assert results.span(chosen, 0) == "0 and 3"
    assert results.span([3.0, 0.0], 0) == "3 and 0"
    assert results.span([49.45, 51.4018, 48.872], 2) == "48.87 to 51.40"


@pytest.mark.parametrize("text", [
    VALUES.replace("row,where", "name,where"),
    VALUES.replace("210.12", "n/a"),
    VALUES.replace(",mV,schematic", ",mV"),
    "row,where,value,unit,netlist\n",
])
def test_values_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_table_gives_limit_and_status(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    row = results.read_table(path)["Far-end eye height"]
    assert row["limit"] == "at least 90" and row["status"] == "met on the schematic"


@pytest.mark.parametrize("text", [
    TABLE.replace("| Status |", "|"),
    TABLE.replace("| met on the schematic |", "|"),
    "",
])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_table(path)


def test_numbers_round_half_up_as_the_logs_do():
    assert results.number(51.625) == "51.63"
    assert results.number(-22.6067, 1) == "−22.6"
    assert results.number(2000003, 0) == "2,000,003"


def test_extracted_cells_are_read_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench lane\n* pulsegen, extracted by Magic\n.subckt pulsegen a b\n.ends\n"
                    "* mux4, extracted by Magic\n.subckt mux4 a b\n.ends\n* clkbuf\n.subckt clkbuf a\n.ends\n")
    assert results.extracted_cells(path) == ["mux4", "pulsegen"]


# Both rates from a sign-off run folder
CASE = Path(__file__).resolve().parent / "cases" / "results"


@pytest.fixture
def run(tmp_path):
    """A copy of the synthetic sign-off run, to change one file of it"""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def lane3g_log(run, corner):
    return run / "spec" / "lane3g" / corner / "command.log"


def test_lane3g_figures_known_answer():
    lane = results.lane3g_figures(CASE / "spec" / "lane3g" / "slow")
    print(lane, flush=True)
    assert lane["codes"] == (9, 8) and lane["lock_us"] == 3.74
    assert (lane["errors"], lane["bits"], lane["model_errors"]) == (0, 127, 0)
    assert lane["eye_height_mv"] == 160.0 and lane["eye_width_ui"] == 0.63
    assert lane["model_eye_height_mv"] == 150.1 and lane["eye_model_width_error_pct"] == 4.76
    assert lane["taps"] == [-58, 310, -90, 18, -7, 4, -2, 1]
    assert lane["energy_replica_comparator_pj_per_bit"] == 0.392 and lane["energy_pj_per_bit"] == 18.342
    assert lane["estimate_main_cursor_mv"] == 118.5 and lane["estimate_residual_mv"] == 0.731


def test_results_give_both_rates(tmp_path):
    output = tmp_path / "results.rst"
    assert results.main(["--run", str(CASE), "--name", "test run", "--output", str(output)]) == 0
    text = output.read_text()
    lines = text.splitlines()
    assert "Lane at 3 Gb/s at each corner" in lines and "Trained taps at 3 Gb/s" in lines

    # Give each corner's figures in the corners' order
    section = lines.index("Lane at 3 Gb/s at each corner")
    rows = lines[section:]
    index = rows.index("   * - 8-tap: far-end eye height")
    assert [line.strip() for line in rows[index + 1:index + 4]] == ["- 200.0 mV", "- 160.0 mV", "- 240.0 mV"]
    index = rows.index("   * - 8-tap: model against transistors, eye height and width")
    assert [line.strip() for line in rows[index + 1:index + 4]] == [
        "- 6.20 and 4.35 %", "- 6.19 and 4.76 %", "- 4.67 and 4.00 %"]
    index = rows.index("   * - slow")
    assert [line.strip() for line in rows[index + 1:index + 11]] == [
        "- −58", "- 310", "- −90", "- 18", "- −7", "- 4", "- −2", "- 1", "- 118.5 mV", "- 0.73 mV"]

    # The 2 Gb/s section gains the model's width error
    assert "   * - 8-tap: model against transistors, eye height and width" in lines[:section]
    assert "- 4.87 and 9.38 %" in [line.strip() for line in lines[:section]]
    assert "The 2 stretch rows gate nothing." in text


def test_results_refuse_a_missing_lane3g_corner(run, tmp_path):
    shutil.rmtree(run / "spec" / "lane3g" / "fast")
    with pytest.raises(results.ResultsError, match="lane3g/fast/command.log is missing"):
        results.write(run, "test run", tmp_path / "results.rst", [])
    assert results.main(["--run", str(run), "--name", "test run", "--output", str(tmp_path / "results.rst")]) == 1
    assert not (tmp_path / "results.rst").exists()


@pytest.mark.parametrize("old, new", [
    ("eye_height_mv = 160.00", "eye_height_mv = 16O.00"),
    ("trained_tap_post1 = -90", "trained_tap_post1 = -90.5"),
    ("trained_tap_post6 = 1\n", ""),
    ("estimate_residual_mv = 0.731", "estimate_residual_mv = 0.731\nestimate_residual_mv = 0.731"),
    ("bit_errors = 0", "bit_errors = 2"),
    ("bits_compared = 127", "bits_compared = 126"),
    ("energy_pj_per_bit = 18.342", "energy_pj_per_bit = 18.442"),
    ("eye 160.0 mV by 0.630 UI", "eye 160.0 mV by 0.63O UI"),
    ("0 errors in 127 bits\nbit_errors", "0 errors in 96 bits\nbit_errors"),
    ("lane: the logic locked on the model in 3.74 us", "lane: the logic locked on the model in 3.74 ms"),
])
def test_results_refuse_a_garbled_lane3g_log(run, tmp_path, old, new):
    path = lane3g_log(run, "slow")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(results.ResultsError, match="lane3g/slow/command.log"):
        results.write(run, "test run", tmp_path / "results.rst", [])
