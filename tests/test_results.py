"""Datasheet results reader tests"""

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
eye_model_error_pct = 3.03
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


@pytest.mark.parametrize("change", [
    ("lane: FFE off: 3 errors in 127 bits, eye -22.6 mV by 0.000 UI\n", ""),
    ("pad_skew_ps = 13.68\n", ""),
    ("at pu_code 7, pd_code 6", "at pu_code seven"),
    ("eye_height_mv = 210.12", "eye_height_mv = 2l0.12"),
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
