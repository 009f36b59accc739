"""ngspice run accounting tests"""

from pathlib import Path

import pytest

from jurtex import spice
from jurtex.spice import StatisticsError

CASE = Path(__file__).resolve().parent / "cases" / "rusage" / "lane.log"


def lane_log():
    return CASE.read_text()


# Known answer
def test_statistics_known_answer():
    statistics = spice.run_statistics(lane_log())
    assert statistics.analysis_seconds == 416.5
    assert statistics.transient_seconds == 414.25
    assert statistics.accepted == 6453
    assert statistics.rejected == 217


def test_per_bit_known_answer():
    assert spice.per_bit(416.5, 208) == pytest.approx(2.0024, abs=1e-4)


def test_statistics_reads_the_last_report():
    first = lane_log().replace("Accepted timepoints = 6453", "Accepted timepoints = 100")
    statistics = spice.run_statistics(first + lane_log())
    assert statistics.accepted == 6453


def test_per_bit_needs_a_count_and_a_time():
    for bits in (0, -3, 2.5):
        with pytest.raises(StatisticsError):
            spice.per_bit(416.5, bits)
    for seconds in (0.0, -1.0, float("nan")):
        with pytest.raises(StatisticsError):
            spice.per_bit(seconds, 208)


# Missing and garbled reports
def test_statistics_missing_report():
    text = lane_log()
    with pytest.raises(StatisticsError, match="no rusage report"):
        spice.run_statistics(text[:text.index("Total elapsed time")])


@pytest.mark.parametrize("line", ["Accepted timepoints = 6453", "Rejected timepoints = 217",
                                  "Total analysis time (seconds) = 416.5"])
def test_statistics_missing_line(line):
    with pytest.raises(StatisticsError):
        spice.run_statistics(lane_log().replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [
    ("Accepted timepoints = 6453", "Accepted timepoints = 64x3"),
    ("Rejected timepoints = 217", "Rejected timepoints = 21.7"),
    ("Rejected timepoints = 217", "Rejected timepoints = -217"),
    ("Total analysis time (seconds) = 416.5", "Total analysis time (seconds) = nan"),
    ("Total analysis time (seconds) = 416.5", "Total analysis time (seconds) = 0"),
    ("Transient analysis time = 414.25", "Transient analysis time = 514.25"),
    ("Accepted timepoints = 6453", "Accepted timepoints = 0"),
])
def test_statistics_garbled(old, new):
    with pytest.raises(StatisticsError):
        spice.run_statistics(lane_log().replace(old, new))


def test_statistics_cut_off():
    text = lane_log()
    with pytest.raises(StatisticsError):
        spice.run_statistics(text[:text.index("Rejected timepoints")])


def test_statistics_duplicated_line():
    text = lane_log().replace("Rejected timepoints = 217\n",
                              "Rejected timepoints = 217\nRejected timepoints = 12\n")
    with pytest.raises(StatisticsError):
        spice.run_statistics(text)

