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


# Deck reuse between benches
def test_deck_key_follows_included_content(tmp_path):
    (tmp_path / "cells.spice").write_text("rload out 0 50\n")
    text = "title\n.include cells.spice\n.end\n"
    first = spice.deck_key(text, tmp_path)
    (tmp_path / "cells.spice").write_text("* a comment alone keeps the key\nrload out 0 50\n")
    assert spice.deck_key(text, tmp_path) == first
    (tmp_path / "cells.spice").write_text("rload out 0 51\n")
    assert spice.deck_key(text, tmp_path) != first
    assert spice.deck_key(text.replace("title", "other"), tmp_path) != spice.deck_key(text, tmp_path)


def test_deck_key_missing_include(tmp_path):
    with pytest.raises(OSError):
        spice.deck_key("title\n.include none.spice\n", tmp_path)


def test_reuse_runs_once_then_copies(tmp_path):
    cache = tmp_path / "cache"
    runs = []

    def run(folder):
        def inner():
            runs.append(folder)
            (folder / "table.txt").write_text("1 2\n")
            return "output text", 12.5
        return inner

    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    assert spice.reuse_or_run("k", first, run(first), cache) == ("output text", 12.5, None)
    assert spice.reuse_or_run("k", second, run(second), cache) == ("output text", 0.0, str(first))
    assert runs == [first]
    assert (second / "table.txt").read_text() == "1 2\n"


def test_reuse_keeps_no_failed_run(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "run"
    folder.mkdir()

    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        spice.reuse_or_run("k", folder, failing, cache)
    assert spice.reuse_or_run("k", folder, lambda: ("again", 3.0), cache) == ("again", 3.0, None)


def test_deck_key_ignores_cells_the_deck_never_reaches(tmp_path):
    cells = (".subckt inv a y vdd vss\nxn y a vss vss nfet w=1\n.ends\n"
             ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends\n"
             ".subckt replica a b\nr1 a b 50\n.ends\n")
    (tmp_path / "cells.spice").write_text(cells)
    text = "title\n.include cells.spice\nxtop in out vdd 0 buf\n.end\n"
    first = spice.deck_key(text, tmp_path)

    # Change a cell that no instance reaches, then one reached through buf
    (tmp_path / "cells.spice").write_text(cells.replace("r1 a b 50", "r1 a b 40"))
    assert spice.deck_key(text, tmp_path) == first
    (tmp_path / "cells.spice").write_text(cells.replace("nfet w=1", "nfet w=2"))
    assert spice.deck_key(text, tmp_path) != first


def test_deck_key_follows_continuation_lines(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inv a y\nr1 a y 1\n.ends\n.subckt other a y\nr1 a y 2\n.ends\n")
    text = "title\n.include cells.spice\nxtop in\n+ out inv\n.end\n"
    first = spice.deck_key(text, tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt inv a y\nr1 a y 3\n.ends\n.subckt other a y\nr1 a y 2\n.ends\n")
    assert spice.deck_key(text, tmp_path) != first


def test_deck_key_counts_includes_by_content_not_path(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "header.spice").write_text(".temp 27\n")
    text = "title\n.include {}\nr1 a 0 1\n.end\n"
    assert spice.deck_key(text.format(tmp_path / "a" / "header.spice"), tmp_path) == \
        spice.deck_key(text.format(tmp_path / "b" / "header.spice"), tmp_path)
    (tmp_path / "b" / "header.spice").write_text(".temp 105\n")
    assert spice.deck_key(text.format(tmp_path / "a" / "header.spice"), tmp_path) != \
        spice.deck_key(text.format(tmp_path / "b" / "header.spice"), tmp_path)
