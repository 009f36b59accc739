"""Flow bench tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "flow.py"
CASES = ROOT / "tests" / "cases" / "flow"

specification = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_bench)


def case(name):
    return (CASES / name).read_text()


# Slack reports
def test_slacks_known_answer():
    slacks = flow_bench.parse_slacks(case("slack.rpt"))
    assert slacks[("slow", "setup")] == 0.1234
    assert slacks[("fast", "hold")] == 0.08
    assert slacks[("cold", "setup")] == -0.0612
    assert flow_bench.worst_slacks(slacks) == {"setup": 0.1234, "hold": 0.08, "cold_setup": -0.0612}


def test_negative_slack_stays_negative():
    figures = flow_bench.worst_slacks(flow_bench.parse_slacks(case("slack_negative.rpt")))
    assert figures == {"setup": -0.3, "hold": -0.05, "cold_setup": -0.9}


def test_worst_slack_in_both_orders():
    text = case("slack.rpt")
    swapped = text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    for report in (text, swapped, "\n".join(reversed(text.splitlines()))):
        figures = flow_bench.worst_slacks(flow_bench.parse_slacks(report))
        assert figures == {"setup": 0.1234, "hold": 0.08, "cold_setup": -0.0612}
    assert flow_bench.worst([0.5, -0.2]) == -0.2
    assert flow_bench.worst([-0.2, 0.5]) == -0.2


def test_cold_slack_stays_out_of_the_bounding_rows():
    # Cold is the worst setup here, and the cold hold the worst hold
    text = case("slack.rpt").replace("cold hold worst_slack 0.3100", "cold hold worst_slack 0.0100")
    figures = flow_bench.worst_slacks(flow_bench.parse_slacks(text))
    assert figures == {"setup": 0.1234, "hold": 0.08, "cold_setup": -0.0612}


def test_cold_setup_is_not_the_cold_hold():
    text = case("slack.rpt").replace("cold setup", "other").replace("cold hold", "cold setup")
    text = text.replace("other", "cold hold")
    assert flow_bench.worst_slacks(flow_bench.parse_slacks(text))["cold_setup"] == 0.31


@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_missing.rpt",
                                  "slack_unconstrained.rpt", "slack_cold_missing.rpt",
                                  "slack_cold_garbled.rpt", "slack_cold_setup_missing.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_slacks(case(name))


def test_repeated_slack_fails():
    text = case("slack.rpt")
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_slacks(text + text)


def test_unknown_corner_fails():
    text = case("slack.rpt") + "corner typical setup worst_slack 1.0000\n"
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_slacks(text)


# Clock-to-output of sym
def test_clock_output_known_answer():
    times = flow_bench.parse_clock_outputs(case("clock_output.rpt"))
    assert times[("cold", "fall")] == (1.43, 1.98)
    assert times[("fast", "rise")] == (0.41, 0.55)
    assert len(times) == 6


def test_clock_output_in_any_order():
    text = case("clock_output.rpt")
    reversed_text = "\n".join(reversed(text.splitlines()))
    assert flow_bench.parse_clock_outputs(reversed_text) == flow_bench.parse_clock_outputs(text)


# A report timed from wclk, or with no clock named, does not time the sym registers' own tree
@pytest.mark.parametrize("name", ["clock_output_missing.rpt", "clock_output_garbled.rpt",
                                  "clock_output_swapped.rpt", "clock_output_negative.rpt",
                                  "clock_output_core_clock.rpt", "clock_output_no_clock.rpt"])
def test_bad_clock_output_fails(name):
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_clock_outputs(case(name))


def test_repeated_clock_output_fails():
    text = case("clock_output.rpt")
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_clock_outputs(text + text)


# Derates written back by the timer
def test_derate_known_answer():
    assert flow_bench.parse_derate(case("applied.sdc")) == pytest.approx(5.0)


def test_smallest_derate_wins():
    assert flow_bench.parse_derate(case("applied_split.sdc")) == pytest.approx(2.0)


def test_no_derate_is_zero():
    assert flow_bench.parse_derate(case("applied_none.sdc")) == 0.0


def test_garbled_derate_fails():
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_derate(case("applied_garbled.sdc"))


# Detailed router's violation count
def test_route_violations_known_answer():
    assert flow_bench.parse_route_violations(case("route.log")) == 0


def test_route_violations_last_iteration():
    assert flow_bench.parse_route_violations(case("route_dirty.log")) == 7


@pytest.mark.parametrize("name", ["route_cut.log", "route_second_cut.log", "route_no_count.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.parse_route_violations(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.read(tmp_path / "jurtex_slack.rpt")


# Whole bench with a flow that can't run
def test_failed_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    ran = subprocess.run([sys.executable, str(BENCH), "--folder", str(tmp_path / "bench"),
                          "--work", str(tmp_path / "run")],
                         capture_output=True, text=True, env=environment)
    assert ran.returncode != 0
    assert " = " not in ran.stdout


# The lane's launch table against the routed clock-to-output
def test_launch_table_matching_report_passes():
    times = flow_bench.parse_clock_outputs(case("clock_output.rpt"))
    flow_bench.check_launch_table(times, CASES / "launch_match.csv")


def test_stale_launch_table_fails():
    times = flow_bench.parse_clock_outputs(case("clock_output.rpt"))
    with pytest.raises(flow_bench.FlowBenchError, match="slow rise latest"):
        flow_bench.check_launch_table(times, CASES / "launch_stale.csv")


def test_missing_launch_table_fails(tmp_path):
    times = flow_bench.parse_clock_outputs(case("clock_output.rpt"))
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.check_launch_table(times, tmp_path / "launch.csv")
