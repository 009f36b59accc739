"""ngspice run accounting tests"""

import os
import subprocess
import threading
import time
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



# Turns for lane-sized runs


def test_a_second_run_waits_for_the_only_turn(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    order = []
    held = threading.Event()

    def first():
        with spice.large_run(spice.LANE, tmp_path, runs=1):
            order.append("first in")
            held.set()
            time.sleep(0.2)
            order.append("first out")

    def second():
        held.wait()
        with spice.large_run(spice.LANE, tmp_path, runs=1):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert order == ["first in", "first out", "second in"]


def test_two_turns_run_side_by_side(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    with spice.large_run(spice.LANE, tmp_path, runs=2) as one:
        with spice.large_run(spice.SIDE, tmp_path, runs=2) as two:
            assert {one, two} == {0, 1}


def test_a_higher_priority_waiter_goes_first(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    (tmp_path / f"waiting-{spice.CRITICAL}-{os.getpid()}-1").touch()
    entered = threading.Event()

    def side():
        with spice.large_run(spice.SIDE, tmp_path, runs=1):
            entered.set()

    thread = threading.Thread(target=side)
    thread.start()
    assert not entered.wait(0.2)
    (tmp_path / f"waiting-{spice.CRITICAL}-{os.getpid()}-1").unlink()
    assert entered.wait(5)
    thread.join(5)


def test_a_lower_priority_waiter_does_not_hold_back(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    (tmp_path / f"waiting-{spice.SIDE}-{os.getpid()}-1").touch()
    with spice.large_run(spice.CRITICAL, tmp_path, runs=1) as turn:
        assert turn == 0


def test_a_dead_waiter_is_cleared(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    dead = subprocess.Popen(["true"])
    dead.wait()
    marker = tmp_path / f"waiting-{spice.CRITICAL}-{dead.pid}-1"
    marker.touch()
    with spice.large_run(spice.SIDE, tmp_path, runs=1):
        assert not marker.exists()


def test_a_turn_is_freed_when_its_holder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    with pytest.raises(RuntimeError):
        with spice.large_run(spice.LANE, tmp_path, runs=1):
            raise RuntimeError("deck failed")
    with spice.large_run(spice.LANE, tmp_path, runs=1) as turn:
        assert turn == 0
    assert not list(tmp_path.glob("waiting-*"))
