"""The two rates' unit interval, phases and word clock start"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jurtex import blocks, rates  # noqa: E402


def test_unit_intervals_and_phase_periods():
    assert rates.RATE_2G.ui == pytest.approx(500e-12)
    assert rates.RATE_3G.ui == pytest.approx(1e-9 / 3)
    assert rates.RATE_2G.period == pytest.approx(2e-9)
    assert rates.RATE_3G.period == pytest.approx(4e-9 / 3)
    assert rates.RATE_3G.bit_rate == pytest.approx(3e9)


def test_first_window_is_one_word_after_the_first_edge():
    # Windows open on ck0 edges 1, 5, 9 at 2 Gb/s and 1, 7, 13 at 3 Gb/s
    assert rates.RATE_2G.first_window() == pytest.approx(10e-9)
    assert rates.RATE_3G.first_window() == pytest.approx(7 * 4e-9 / 3)
    assert rates.RATE_2G.first_window() == pytest.approx(blocks.first_window())


def test_wclkgen_start_settles_the_rate_synchroniser_at_each_rate():
    line_2g, = rates.RATE_2G.wclkgen_start("x", 1.8)
    line_3g, = rates.RATE_3G.wclkgen_start("x", 1.8)
    assert line_2g == blocks.wclkgen_start("x", 1.8)[0]
    assert "v(x.xsync1.slave)=1.8" in line_2g and "v(x.xsync1.slave)=0" in line_3g
    assert "v(x.xflopa.slave)=1.8" in line_3g and "v(x.xflopc.slave)=0" in line_3g
