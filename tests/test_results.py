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
    assert "- 4.87 and 7.69 %" in [line.strip() for line in lines[:section]]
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


# The lane's fourth corner
STOPS = {"lane": "lane: failed: launch table has no slow_cold fall row",
         "lane3g": "lane3g: failed: launch table has no slow_cold fall row"}


def table_rows(lines, title):
    """Cells of each row of the first list-table under a heading, keyed by the row's first cell"""
    start = lines.index(title)
    rows, row = {}, None
    for line in lines[start + 2:]:
        if line.startswith("   * - "):
            row = [line[len("   * - "):]]
            rows[row[0]] = row
        elif line.startswith("     -") and row is not None:
            row.append(line[len("     - "):])
        elif row is not None and not line.startswith("   "):
            break
    return rows


def section(lines, title):
    """Lines from a heading to the next one"""
    start = lines.index(title)
    ends = [index for index in range(start + 2, len(lines)) if set(lines[index]) == {"~"}]
    return lines[start:ends[0] - 1] if ends else lines[start:]


def write_results(run, tmp_path):
    output = tmp_path / "results.rst"
    assert results.main(["--run", str(run), "--name", "test run", "--output", str(output)]) == 0
    text = output.read_text()
    return text, text.splitlines()


def test_bench_corners_follow_the_lock():
    specs, corners = results.read_limits("jurtex")
    names = [corner["name"] for corner in corners]
    print(f"locked corners {names}", flush=True)
    assert results.bench_corners(specs, corners, "lane") == names
    assert results.bench_corners(specs, corners, "lane3g") == names
    assert results.bench_corners(specs, corners, "model") == ["tt", "slow", "fast"]
    assert results.bench_corners(specs, corners, "driver") == ["tt", "slow", "fast"]
    assert results.row_corners({"name": "x", "samples": 8}, names) == ["tt"]
    assert results.row_corners({"name": "x", "corners": ["slow_cold", "tt"]}, names) == ["tt", "slow_cold"]
    with pytest.raises(results.ResultsError, match="fast_hot"):
        results.row_corners({"name": "x", "corners": ["fast_hot"]}, names)
    with pytest.raises(results.ResultsError, match="serdes"):
        results.bench_corners(specs, corners, "serdes")


def test_stop_line_of_each_lane():
    for bench, line in STOPS.items():
        assert results.stop_line(CASE / "spec" / bench / "slow_cold", bench) == line
        assert results.stop_line(CASE / "spec" / bench / "slow", bench) is None


def test_results_read_slow_cold_as_stopped(tmp_path, capsys):
    text, lines = write_results(CASE, tmp_path)
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert f"results: lane at slow_cold: stopped: {STOPS['lane']}" in printed
    assert f"results: lane3g at slow_cold: stopped: {STOPS['lane3g']}" in printed

    # Each lane table has a slow_cold column that reads stopped, and quotes the bench's line once below
    for title, bench in (("Lane at each corner", "lane"), ("Lane at 3 Gb/s at each corner", "lane3g")):
        rows = table_rows(lines, title)
        assert rows["Figure"] == ["Figure", "tt", "slow", "fast", "slow_cold"]
        figures = [row for label, row in rows.items() if label != "Figure"]
        assert figures and all(row[4] == "stopped" for row in figures)
        assert all("stopped" not in row[1:4] and all(row[1:4]) for row in figures)
        quoted = [line for line in section(lines, title) if STOPS[bench] in line]
        assert quoted == [f"At slow_cold the {'lane bench' if bench == 'lane' else '3 Gb/s lane bench'} stopped "
                          f"before it printed a figure, and its log ends with ``{STOPS[bench]}``."]
    assert text.count(STOPS["lane"]) == 1 and text.count(STOPS["lane3g"]) == 1
    taps = table_rows(lines, "Trained taps at 3 Gb/s")
    assert taps["slow_cold"][1:] == ["stopped"] * 10

    # Rows that name slow_cold read stopped there, rows that name fewer corners keep their own
    rows = table_rows(lines, "Rows of the specification")
    assert rows["Row"][3:7] == ["tt", "slow", "fast", "slow_cold"]
    assert rows["eye_height"][3:7] == ["210.10", "190.90", "223.10", "stopped"]
    assert rows["prbs"][3:7] == ["0", "0", "0", "stopped"]
    assert rows["eye3g_width"][3:7] == ["0.69", "0.63", "0.75", "stopped"]
    assert rows["prbs_tt"][3:7] == ["0", "", "", ""]
    assert rows["energy"][6] == "" and rows["impedance"][6] == "" and rows["lock_time"][6] == ""
    assert rows["serialiser_failures"][3:7] == ["", "", "", ""]

    # The model and the driver stay at their own three corners
    assert table_rows(lines, "Model at each corner")["Figure"] == ["Figure", "tt", "slow", "fast"]
    driver = table_rows(lines, "Output resistance at both temperature ends")
    assert list(driver) == ["Corner", "tt", "slow", "fast"]


def give_slow_cold_figures(run, eye_mv):
    """Replace the stopped slow_cold logs with the slow corner's, the 2 Gb/s 8-tap eye at eye_mv"""
    for bench in ("lane", "lane3g"):
        shutil.copy(run / "spec" / bench / "slow" / "command.log", run / "spec" / bench / "slow_cold" / "command.log")
    log = run / "spec" / "lane" / "slow_cold" / "command.log"
    log.write_text(log.read_text().replace("eye 190.9 mV by", f"eye {eye_mv:.1f} mV by")
                   .replace("eye_height_mv = 190.9", f"eye_height_mv = {eye_mv:.1f}"))
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write(f"eye_height,slow_cold,{eye_mv},mV,schematic\n")


@pytest.mark.parametrize("eye_mv", [150.0, 230.0])
def test_results_read_slow_cold_with_figures(run, tmp_path, eye_mv):
    give_slow_cold_figures(run, eye_mv)
    text, lines = write_results(run, tmp_path)
    assert "- stopped" not in text and "log ends with" not in text

    # Keep each corner's figure in its own column, whether slow_cold's is the lowest or the highest
    rows = table_rows(lines, "Rows of the specification")
    assert rows["eye_height"][3:7] == ["210.10", "190.90", "223.10", f"{eye_mv:.2f}"]
    lane = table_rows(lines, "Lane at each corner")
    assert lane["8-tap: far-end eye height"][1:] == ["210.1 mV", "190.9 mV", "223.1 mV", f"{eye_mv:.1f} mV"]
    assert lane["FFE off: far-end eye height"][4] == lane["FFE off: far-end eye height"][2] == "12.0 mV"
    lane3g = table_rows(lines, "Lane at 3 Gb/s at each corner")
    assert lane3g["8-tap: far-end eye height"][1:] == ["200.0 mV", "160.0 mV", "240.0 mV", "160.0 mV"]
    assert table_rows(lines, "Trained taps at 3 Gb/s")["slow_cold"][1:3] == ["−58", "310"]


@pytest.mark.parametrize("order", [1, -1])
def test_results_give_a_range_at_slow_cold_in_either_order(run, tmp_path, order):
    give_slow_cold_figures(run, 150.0)
    samples = [101.5, 99.25, 100.0][::order]
    with open(run / "spec" / "values.csv", "a") as handle:
        for sample in samples:
            handle.write(f"eye_width,slow_cold,{sample},UI,schematic\n")
    text, lines = write_results(run, tmp_path)
    assert table_rows(lines, "Rows of the specification")["eye_width"][6] == "99.25 to 101.50"


@pytest.mark.parametrize("bench", ["lane", "lane3g"])
def test_results_refuse_a_missing_slow_cold_folder(run, tmp_path, bench):
    shutil.rmtree(run / "spec" / bench / "slow_cold")
    with pytest.raises(results.ResultsError, match=f"{bench}/slow_cold/command.log is missing"):
        results.write(run, "test run", tmp_path / "results.rst", [])
    assert results.main(["--run", str(run), "--name", "test run", "--output", str(tmp_path / "results.rst")]) == 1
    assert not (tmp_path / "results.rst").exists()


@pytest.mark.parametrize("bench", ["lane", "lane3g"])
@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "blocks: benches at slow_cold in /run/spec/{bench}/slow_cold/model\n",
    "{bench}: launch table has no slow_cold fall row\n",
    "{bench}: failed: launch table has no slow_cold fall row\nTraceback (most recent call last):\n",
    "lane: the logic locked on the model in 3.74 us at pu_code 9, pd_code 8\nbit_errors = 0\n"
    "{bench}: failed: ngspice stopped\n",
    "bit_errors = O\n",
])
def test_results_refuse_a_garbled_slow_cold_log(run, tmp_path, bench, text):
    (run / "spec" / bench / "slow_cold" / "command.log").write_text(text.format(bench=bench))
    with pytest.raises(results.ResultsError, match=f"{bench}/slow_cold/command.log"):
        results.write(run, "test run", tmp_path / "results.rst", [])


@pytest.mark.parametrize("text", [None, "{", '{"name": "jurtex"}', "[]"])
def test_results_refuse_a_missing_or_garbled_report(run, tmp_path, text):
    if text is None:
        (run / "report.json").unlink()
    else:
        (run / "report.json").write_text(text)
    with pytest.raises(results.ResultsError, match="report.json"):
        results.write(run, "test run", tmp_path / "results.rst", [])
    assert results.main(["--run", str(run), "--name", "test run", "--output", str(tmp_path / "results.rst")]) == 1
    assert not (tmp_path / "results.rst").exists()


# A lane corner whose eye closed, which prints the closed-eye line in place of the model's errors
CLOSED_CASE = Path(__file__).resolve().parent / "cases" / "results_closed"
CLOSED_LINES = {bench: f"{bench}: the transistors' eye is closed, so the model's height and width errors have no figure"
                for bench in ("lane", "lane3g")}
CLOSED = "no figure, eye closed"

CLOSED_LANE_LOG = f"""blocks: benches at slow_cold in /run/spec/lane/slow_cold/model
lane: the logic locked on the model in 3.11 us at pu_code 7, pd_code 6
lane: FFE 8tap: 5 errors in 127 bits, eye -41.3 mV by 0.000 UI
bit_errors = 5
bits_compared = 127
cpu_s_per_bit = 2.545
lane: new codes from bit 122; model eye 216.5 mV by 0.720 UI, 0 errors in 127 bits
eye_height_mv = -41.27
eye_width_ui = 0.0000
energy_pj_per_bit = 27.218
model_eye_width_ui = 0.7200
{CLOSED_LINES['lane']}
lane: FFE off: 3 errors in 127 bits, eye -22.6 mV by 0.000 UI
bit_errors = 3
bits_compared = 127
cpu_s_per_bit = 2.436
energy_ffe_off_pj_per_bit = 21.646
swing_ffe_off_vppd = 1.2678
pad_skew_ps = 13.68
"""

ERRORS_OF_LANE_LOG = "eye_model_error_pct = 3.03\neye_model_width_error_pct = 5.88\n"


def test_lane_figures_read_a_closed_eye(tmp_path):
    lane = results.lane_figures(write_lane(tmp_path, CLOSED_LANE_LOG))
    print(lane, flush=True)
    assert lane["eye_closed"] is True
    assert lane["modes"]["8tap"]["height_mv"] == -41.3 and lane["modes"]["8tap"]["errors"] == 5
    assert lane["modes"]["8tap"]["eye_model_error_pct"] is None
    assert lane["modes"]["8tap"]["eye_model_width_error_pct"] is None
    assert lane["modes"]["off"]["pad_skew_ps"] == 13.68

    # An open eye keeps its errors
    lane = results.lane_figures(write_lane(tmp_path, LANE_LOG))
    assert lane["eye_closed"] is False and lane["modes"]["8tap"]["eye_model_error_pct"] == 3.03


@pytest.mark.parametrize("height, width", [("0.0", "0.000"), ("-41.3", "0.120"), ("41.3", "0.000")])
def test_lane_figures_take_an_eye_closed_in_either_measure(tmp_path, height, width):
    text = CLOSED_LANE_LOG.replace("eye -41.3 mV by 0.000 UI", f"eye {height} mV by {width} UI")
    text = text.replace("eye_height_mv = -41.27", f"eye_height_mv = {height}")
    text = text.replace("eye_width_ui = 0.0000", f"eye_width_ui = {width}")
    assert results.lane_figures(write_lane(tmp_path, text))["eye_closed"] is True


@pytest.mark.parametrize("text, message", [
    (LANE_LOG.replace(ERRORS_OF_LANE_LOG, ""),
     "prints no eye_model_error_pct and eye_model_width_error_pct and no line"),
    (CLOSED_LANE_LOG.replace(f"{CLOSED_LINES['lane']}\n", ""), "and no line"),
    (LANE_LOG.replace(ERRORS_OF_LANE_LOG, ERRORS_OF_LANE_LOG + CLOSED_LINES["lane"] + "\n"), "and still prints"),
    (CLOSED_LANE_LOG.replace("model_eye_width_ui = 0.7200\n",
                             "model_eye_width_ui = 0.7200\neye_model_error_pct = 3.03\n"),
     "and still prints eye_model_error_pct"),
    (CLOSED_LANE_LOG.replace("eye -41.3 mV by 0.000 UI", "eye 41.3 mV by 0.120 UI"), "prints an open eye"),
    (CLOSED_LANE_LOG.replace("eye_height_mv = -41.27\neye_width_ui = 0.0000",
                             "eye_height_mv = 41.27\neye_width_ui = 0.1200"), "prints an open eye"),
    (CLOSED_LANE_LOG.replace(CLOSED_LINES["lane"], CLOSED_LINES["lane"] + "\n" + CLOSED_LINES["lane"]), "2 times"),
    (CLOSED_LANE_LOG.replace(f"{CLOSED_LINES['lane']}\n", "") + CLOSED_LINES["lane"] + "\n", "outside the 8-tap run"),
    (CLOSED_LANE_LOG.replace(CLOSED_LINES["lane"], CLOSED_LINES["lane3g"]), "and no line"),
])
def test_lane_figures_refuse_a_closed_eye_that_does_not_add_up(tmp_path, text, message):
    with pytest.raises(results.ResultsError, match=message):
        results.lane_figures(write_lane(tmp_path, text))


def test_lane3g_figures_read_a_closed_eye():
    lane = results.lane3g_figures(CLOSED_CASE / "spec" / "lane3g" / "slow_cold")
    print(lane, flush=True)
    assert lane["eye_closed"] is True
    assert (lane["errors"], lane["bits"], lane["model_errors"]) == (63, 127, 0)
    assert lane["eye_height_mv"] == -89.05 and lane["eye_width_ui"] == 0.0 and lane["height_mv"] == -89.0
    assert lane["eye_model_error_pct"] is None and lane["eye_model_width_error_pct"] is None
    assert lane["model_eye_height_mv"] == 121.4 and lane["taps"] == [-61, 281, -135, 14, -11, 1, -3, 2]
    assert results.lane3g_figures(CASE / "spec" / "lane3g" / "slow")["eye_closed"] is False


def close_slow_cold(run):
    """Give slow_cold the 2 Gb/s slow corner's log and the closed 3 Gb/s case with their values, as the next run will"""
    shutil.copy(run / "spec" / "lane" / "slow" / "command.log", run / "spec" / "lane" / "slow_cold" / "command.log")
    shutil.copytree(CLOSED_CASE / "spec", run / "spec", dirs_exist_ok=True)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("eye_height,slow_cold,190.9,mV,schematic\nprbs3g,slow_cold,63.0,,schematic\n"
                     "prbs3g_bits,slow_cold,127.0,,schematic\neye3g_height,slow_cold,-89.05,mV,schematic\n"
                     "eye3g_width,slow_cold,0.0,UI,schematic\n")
    return run


def test_results_read_a_closed_lane3g_corner(run, tmp_path, capsys):
    text, lines = write_results(close_slow_cold(run), tmp_path)
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert "results: 3 Gb/s lane at slow_cold: 63 errors in 127 bits, eye -89.05 mV by 0.0000 UI" in printed
    assert f"results: lane3g at slow_cold: the transistors' eye is closed, so the model's errors read '{CLOSED}'" \
        in printed
    assert "- stopped" not in text and "log ends with" not in text

    # Show the closed eye as printed, and the model's errors as having no figure
    lane3g = table_rows(lines, "Lane at 3 Gb/s at each corner")
    assert lane3g["8-tap: model against transistors, eye height and width"][1:] == [
        "6.20 and 4.35 %", "6.19 and 4.76 %", "4.67 and 4.00 %", CLOSED]
    assert lane3g["8-tap on the trained taps: bit errors in the bits compared"][4] == "63 in 127"
    assert lane3g["8-tap: far-end eye height"][4] == "−89.1 mV"
    assert lane3g["8-tap: far-end eye width"][4] == "0.00 UI"
    assert lane3g["8-tap: model's eye on the same bits, taps and codes"][4] == "121.4 mV, 0.54 UI, 0 errors"
    notes = [line for line in section(lines, "Lane at 3 Gb/s at each corner") if "is closed" in line]
    assert notes == ["At slow_cold the 3 Gb/s lane's eye on transistors is closed, so the model's height and width "
                     "errors there have no figure."]
    taps = table_rows(lines, "Trained taps at 3 Gb/s")
    assert taps["slow_cold"][1:] == ["−61", "281", "−135", "14", "−11", "1", "−3", "2", "118.5 mV", "31.25 mV"]

    # The 2 Gb/s lane keeps its figures there
    lane = table_rows(lines, "Lane at each corner")
    assert lane["8-tap: model against transistors, eye height and width"][4] == "4.87 and 7.69 %"
    assert not [line for line in section(lines, "Lane at each corner") if "is closed" in line]

    # Rows of the model's errors read closed at slow_cold only, the eye's rows keep their figures
    rows = table_rows(lines, "Rows of the specification")
    assert rows["model_agreement3g"][3:7] == ["6.20", "6.19", "4.67", CLOSED]
    assert rows["model_agreement"][3:7] == ["3.05", "4.87", "1.39", ""]
    assert rows["eye3g_height"][3:7] == ["200.00", "160.00", "240.00", "−89.05"]
    assert rows["prbs3g"][6] == "63" and rows["eye3g_width"][6] == "0.00"


def test_results_read_a_closed_lane_corner(run, tmp_path):
    close_slow_cold(run)
    log = run / "spec" / "lane" / "slow_cold" / "command.log"
    text = log.read_text()
    for old, new in (("eye 190.9 mV by 0.650 UI", "eye -12.4 mV by 0.000 UI"),
                     ("eye_height_mv = 190.9", "eye_height_mv = -12.4"),
                     ("eye_width_ui = 0.650", "eye_width_ui = 0.000"),
                     ("eye_model_error_pct = 4.87\neye_model_width_error_pct = 7.69", CLOSED_LINES["lane"])):
        assert old in text
        text = text.replace(old, new)
    log.write_text(text)
    text, lines = write_results(run, tmp_path)
    lane = table_rows(lines, "Lane at each corner")
    assert lane["8-tap: model against transistors, eye height and width"][1:] == [
        "3.05 and 4.35 %", "4.87 and 7.69 %", "1.39 and 2.82 %", CLOSED]
    assert lane["8-tap: far-end eye height"][4] == "−12.4 mV"
    assert [line for line in section(lines, "Lane at each corner") if "is closed" in line] == [
        "At slow_cold the 2 Gb/s lane's eye on transistors is closed, so the model's height and width errors "
        "there have no figure."]
    rows = table_rows(lines, "Rows of the specification")
    assert rows["model_agreement"][3:7] == ["3.05", "4.87", "1.39", CLOSED]
    assert rows["model_agreement3g"][6] == CLOSED


@pytest.mark.parametrize("old, new, message", [
    (CLOSED_LINES["lane3g"] + "\n", "", "prints no eye_model_error_pct and eye_model_width_error_pct and no line"),
    (CLOSED_LINES["lane3g"], CLOSED_LINES["lane"], "and no line"),
    (CLOSED_LINES["lane3g"],
     "eye_model_error_pct = 26.63\neye_model_width_error_pct = 0.00\n" + CLOSED_LINES["lane3g"],
     "and still prints eye_model_error_pct and eye_model_width_error_pct"),
    (CLOSED_LINES["lane3g"], CLOSED_LINES["lane3g"] + "\neye_model_width_error_pct = 0.00",
     "and still prints eye_model_width_error_pct"),
    ("eye -89.0 mV by 0.000 UI", "eye 89.0 mV by 0.120 UI", "prints an open eye"),
    ("eye_height_mv = -89.05\neye_width_ui = 0.0000", "eye_height_mv = 89.05\neye_width_ui = 0.1200",
     "prints an open eye"),
    (CLOSED_LINES["lane3g"], CLOSED_LINES["lane3g"] + "\n" + CLOSED_LINES["lane3g"], "2 times"),
])
def test_results_refuse_a_closed_lane3g_corner_that_does_not_add_up(run, tmp_path, old, new, message):
    path = lane3g_log(close_slow_cold(run), "slow_cold")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(results.ResultsError, match=f"lane3g/slow_cold/command.log .*{message}"):
        results.write(run, "test run", tmp_path / "results.rst", [])
    assert results.main(["--run", str(run), "--name", "test run", "--output", str(tmp_path / "results.rst")]) == 1
    assert not (tmp_path / "results.rst").exists()


def test_results_refuse_an_open_lane3g_corner_without_errors(run, tmp_path):
    path = lane3g_log(run, "slow")
    text = path.read_text()
    path.write_text(text.replace("eye_model_error_pct = 6.19\neye_model_width_error_pct = 4.76\n", ""))
    with pytest.raises(results.ResultsError, match="lane3g/slow/command.log prints no eye_model_error_pct"):
        results.write(run, "test run", tmp_path / "results.rst", [])
