"""Flop setup and hold bench"""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flop.py"
NETLISTS = sorted((ROOT / "build" / "xschem").glob("*.spice"))

specification = importlib.util.spec_from_file_location("flop_bench", BENCH)
flop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flop)

VDD = 1.8
CLOCK = 1.6e-9

# Made-up boundaries, one for each search, none of them on a step of the window
THRESHOLDS = {search: (-57.3 + 13.1 * index) * 1e-12 for index, search in enumerate(flop.SEARCHES)}


def search(context="rank1", polarity="fall", kind="setup", variant="top"):
    return flop.Search(context, polarity, kind, variant)


def measured_at(search, lead):
    """Pin times of a trial whose data edge leads or lags the clock by the lead itself"""
    data = CLOCK - lead if search.kind == "setup" else CLOCK + lead
    return flop.Measured(CLOCK, data, -1.0, 0.0, VDD)


class Threshold:
    """A stand-in for the decks: a trial passes at a lead at or above its search's threshold"""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.calls = []

    def __call__(self, trials):
        self.calls.append(list(trials))
        return [(lead >= self.thresholds[search], measured_at(search, lead)) for search, lead in trials]


def test_bisection_ends_one_resolution_step_either_side_of_each_threshold():
    evaluate = Threshold(THRESHOLDS)
    ends = flop.bisect(evaluate, flop.SEARCHES)
    print(f"flop test: {len(evaluate.calls)} decks, resolution {flop.RESOLUTION * 1e12:.3f} ps")
    assert flop.RESOLUTION == pytest.approx(700e-12 / 1024)
    assert len(evaluate.calls) == flop.STEPS + 1
    assert len(evaluate.calls[0]) == 2 * len(flop.SEARCHES)
    assert all(len(trials) == len(flop.SEARCHES) for trials in evaluate.calls[1:])
    for item, (failing, passing, result, high) in ends.items():
        threshold = THRESHOLDS[item]
        assert failing < threshold <= passing
        assert passing - failing == pytest.approx(flop.RESOLUTION, rel=1e-9)
        assert flop.requirement_of(item, result) == pytest.approx(passing, abs=1e-18)
        assert high.data == measured_at(item, flop.WINDOW[1]).data


def test_bisection_takes_a_fixed_count_of_steps():
    evaluate = Threshold(THRESHOLDS)
    ends = flop.bisect(evaluate, flop.SEARCHES, window=(-100e-12, 156e-12), steps=8)
    assert len(evaluate.calls) == 9
    for failing, passing, _, _ in ends.values():
        assert passing - failing == pytest.approx(1e-12)


@pytest.mark.parametrize("low_passes, high_passes", [(True, True), (False, False), (True, False)])
def test_bisection_fails_when_the_window_does_not_bracket_capture(low_passes, high_passes):
    def evaluate(trials):
        return [(high_passes if lead > 0 else low_passes, measured_at(item, lead)) for item, lead in trials]

    with pytest.raises(flop.FlopError, match="does not bracket"):
        flop.bisect(evaluate, flop.SEARCHES)


def test_requirements_are_signed_against_the_clock_pin():
    # Setup is the clock's crossing less d's, hold is d's less the clock's
    measured = flop.Measured(clock=1.50e-9, data=1.47e-9, q_cross=-1, q_min=0, q_max=VDD)
    assert flop.requirement_of(search(kind="setup"), measured) == pytest.approx(30e-12)
    assert flop.requirement_of(search(kind="hold"), measured) == pytest.approx(-30e-12)


def test_capture_targets_follow_the_polarity_and_kind():
    # A setup trial must take the new value; a hold trial must keep the one before its late edge
    assert search(polarity="rise", kind="setup").target is True
    assert search(polarity="fall", kind="setup").target is False
    assert search(polarity="rise", kind="hold").target is False
    assert search(polarity="fall", kind="hold").target is True


@pytest.mark.parametrize("q_min, q_max, target_high, passed", [
    (1.62, 1.80, True, True), (1.61, 1.80, True, False), (0.0, 0.18, False, True), (0.0, 0.19, False, False)])
def test_capture_needs_q_within_ten_percent_of_the_rail(q_min, q_max, target_high, passed):
    item = search(polarity="rise" if target_high else "fall")
    assert flop.judge(item, flop.Measured(1.5e-9, 1.4e-9, -1, q_min, q_max), VDD) is passed


def test_a_missing_pin_crossing_fails():
    with pytest.raises(flop.FlopError, match="crossing"):
        flop.judge(search(), flop.Measured(-1, 1.4e-9, -1, 0.0, 0.1), VDD)


@pytest.mark.parametrize("order", [("top", "bottom"), ("bottom", "top")])
def test_worst_variant_is_the_larger_requirement_in_either_order(order):
    values = {"top": (31e-12, -20e-12), "bottom": (36e-12, -12e-12)}
    found = {}
    for item in flop.SEARCHES:
        if item.context == "rank1":
            continue
        found[item] = 1e-12
    for variant in order:
        for polarity in flop.POLARITIES:
            found[search("rank1", polarity, "setup", variant)] = values[variant][0]
            found[search("rank1", polarity, "hold", variant)] = values[variant][1]
    table = flop.combine(found)
    assert set(table) == {(context, polarity) for context in flop.CONTEXTS for polarity in flop.POLARITIES}
    assert table[("rank1", "fall")] == flop.Requirement(36e-12, -12e-12)
    assert table[("rank2", "rise")] == flop.Requirement(1e-12, 1e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(flop.FlopError):
        flop.worst([])


def trial_text(count):
    return "".join(f"flop_trial {k} 1.6e-09 1.55e-09 -1 1.7 1.8\n" for k in range(count))


def test_trial_lines_parse_in_order():
    text = "flop_trial 1 2e-09 1.9e-09 2.1e-09 0 0.01\n" + trial_text(1)
    measured = flop.parse_trials(text, 2)
    assert measured[0].data == pytest.approx(1.55e-9)
    assert measured[1] == flop.Measured(2e-9, 1.9e-9, 2.1e-9, 0.0, 0.01)


@pytest.mark.parametrize("text", [
    trial_text(2),
    trial_text(3).replace("1.55e-09", "nan(", 1),
    trial_text(3).replace(" 1.8\n", "\n", 1),
    trial_text(2) + "flop_trial 1 1.6e-09 1.55e-09 -1 1.7 1.8\n",
    trial_text(2) + "flop_trial 7 1.6e-09 1.55e-09 -1 1.7 1.8\n",
    "",
])
def test_missing_or_garbled_trial_lines_fail(text):
    with pytest.raises(flop.FlopError):
        flop.parse_trials(text, 3)


@pytest.mark.parametrize("code, text", [
    (1, trial_text(1)),
    (0, "Error: measure  d_3  when(WHEN) : out of interval\n" + trial_text(1)),
    (0, "doAnalyses: TRAN:  Timestep too small\n" + trial_text(1)),
    (0, "simulation(s) aborted\n"),
])
def test_ngspice_failures_fail(code, text):
    with pytest.raises(flop.FlopError):
        flop.check_output(code, text, Path("step0.sp"))


@pytest.fixture
def setting(tmp_path):
    if not NETLISTS:
        pytest.fail("no netlists in build/xschem; run make netlists")
    header = tmp_path / "corner.spice"
    header.write_text("* made-up corner\n.param vdd=1.8\n")
    return flop.blocks.Setting("tt", tmp_path, header, NETLISTS, VDD, 27.0)


def test_rank1_trial_holds_the_bit_slice_and_its_clock_loads(setting):
    block = flop.Block.parse(setting.netlists)
    block.check_stack()
    lines, measures = flop.trial_lines(block, search(variant="bottom"), 0.0, 4, VDD)
    transistors = [line for line in lines if line.startswith("XM")]
    flops = [line.split() for line in lines if line.startswith("xrank")]

    # Three AOI22, the NAND3, two clock inverters and three other flops' ck pins
    assert len(transistors) == 3 * 8 + 6 + 4 + 3 * len(block.clock_pin)
    assert [fields[1:4] for fields in flops] == [["r0_t4", "ck180_buffered_t4", "m0_t4"],
                                                 ["m0_t4", "ck180_buffered_t4", "q0_t4"]]
    assert any(line.startswith("XMP9_t4 net7_t4 vdd ") for line in lines)
    assert any(line.startswith("XMP10_t4 net7_t4 data_t4 ") for line in lines)
    assert any(line.startswith("XMP1_t4 net1_t4 0 ") for line in lines)
    assert "meas tran d_4 when v(r0_t4)=0.9 fall=last" in measures
    assert "meas tran ck_4 when v(ck180_buffered_t4)=0.9 rise=2" in measures


def test_rank2_trial_drives_rank2_from_a_rank1_flop(setting):
    block = flop.Block.parse(setting.netlists)
    lines, measures = flop.trial_lines(block, search("rank2", "rise", "hold", "ck270"), 0.0, 0, VDD)
    flops = [line.split()[1:4] for line in lines if line.startswith("xrank")]
    assert flops == [["data_t0", "ck180_buffered_t0", "m1_t0"], ["m1_t0", "ck270_buffered_t0", "q1_t0"]]
    assert "meas tran d_0 when v(m1_t0)=0.9 rise=last" in measures


def test_runner_fails_on_garbled_ngspice_output(setting, monkeypatch):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("flop_trial 0 1.6e-09 garbled\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(flop.subprocess, "run", fake_ngspice)
    runner = flop.Runner(setting)
    with pytest.raises(flop.FlopError, match="unparsed"):
        runner([(search(), 0.0)])


def test_runner_fails_on_missing_ngspice_output(setting, monkeypatch):
    monkeypatch.setattr(flop.subprocess, "run", lambda command, cwd, stdout, stderr:
                        subprocess.CompletedProcess(command, 0))
    runner = flop.Runner(setting)
    with pytest.raises(flop.FlopError, match="0 of 1 trial lines"):
        runner([(search(), 0.0)])


def test_runner_fails_on_a_missing_file(setting):
    setting.netlists = [*setting.netlists, setting.folder / "missing.spice"]
    with pytest.raises(flop.FlopError, match="missing"):
        flop.Runner(setting)


def clock_to_q_runner(delays):
    """A stand-in for Runner: capture as Threshold, q crossing delays[variant, polarity] after the clock, else never

    q is 100 ps later at any lead short of the window's end, as near the boundary.
    """

    class Runner:
        def __init__(self, setting):
            self.threshold = Threshold(THRESHOLDS)

        def __call__(self, trials):
            results = []
            for (item, lead), (passed, found) in zip(trials, self.threshold(trials)):
                delay = delays.get((item.variant, item.polarity))
                slow = 0.0 if lead >= flop.WINDOW[1] else 100e-12
                q_cross = -1.0 if delay is None else found.clock + delay + slow
                results.append((passed, flop.Measured(found.clock, found.data, q_cross, found.q_min, found.q_max)))
            return results

    return Runner


@pytest.mark.parametrize("top, bottom", [(190e-12, 230e-12), (230e-12, 190e-12)])
def test_measure_takes_the_later_clock_to_q_in_either_order(monkeypatch, top, bottom):
    delays = {("top", "rise"): top, ("bottom", "rise"): bottom, ("top", "fall"): top + 7e-12,
              ("bottom", "fall"): bottom + 7e-12, ("ck270", "rise"): 150e-12, ("ck270", "fall"): 160e-12}
    monkeypatch.setattr(flop, "Runner", clock_to_q_runner(delays))
    figures = flop.measure(None)
    assert figures.clock_to_q[("rank1", "rise")] == pytest.approx(230e-12, abs=1e-18)
    assert figures.clock_to_q[("rank1", "fall")] == pytest.approx(237e-12, abs=1e-18)
    assert figures.clock_to_q[("rank2", "rise")] == pytest.approx(150e-12, abs=1e-18)
    assert figures.clock_to_q[("rank2", "fall")] == pytest.approx(160e-12, abs=1e-18)

    # Each requirement is its threshold, rounded up to the bisection's resolution
    for item, value in figures.found.items():
        assert 0 <= value - THRESHOLDS[item] < flop.RESOLUTION


@pytest.mark.parametrize("bottom", [None, -10e-12])
def test_measure_fails_where_q_does_not_cross(monkeypatch, bottom):
    # q never crosses, or crosses before the clock, in one variant
    delays = {(variant, polarity): 200e-12 for variant in ("top", "ck270") for polarity in flop.POLARITIES}
    delays[("bottom", "fall")] = 200e-12
    if bottom is not None:
        delays[("bottom", "rise")] = bottom
    monkeypatch.setattr(flop, "Runner", clock_to_q_runner(delays))
    with pytest.raises(flop.FlopError, match="rank1 bottom rise setup: q did not cross"):
        flop.measure(None)
