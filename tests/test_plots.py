"""Datasheet plot tests"""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jurtex import channel, plots, prbs, spice


def report(text):
    print(text, flush=True)


def tail(ratio):
    return 0.5 * math.erfc(ratio / math.sqrt(2))


def test_bathtub_is_the_mean_gaussian_tail_of_each_position():
    sigma = 1e-3
    margins = np.array([[3e-3, 6e-3, -1e-3, 0.0],
                        [3e-3, 6e-3, -1e-3, 1.0]])
    rates = plots.bathtub(margins, np.full(margins.shape, sigma))
    report(f"rates {rates.tolist()}")
    assert rates[0] == pytest.approx(tail(3), rel=1e-9)
    assert rates[1] == pytest.approx(tail(6), rel=1e-9)
    assert rates[2] == pytest.approx(tail(-1), rel=1e-9)
    assert rates[3] == pytest.approx(0.25, rel=1e-9)

    # Catch a sigma taken twice as large
    doubled = plots.bathtub(margins, np.full(margins.shape, 2 * sigma))
    assert doubled[1] > 1e3 * rates[1]


@pytest.mark.parametrize("margins, sigmas", [
    (np.array([[1e-3, np.nan]]), np.full((1, 2), 1e-3)),
    (np.full((2, 2), 1e-3), np.array([[1e-3, 0.0], [1e-3, 1e-3]])),
    (np.full((2, 3), 1e-3), np.full((2, 2), 1e-3)),
    (np.full(4, 1e-3), np.full(4, 1e-3)),
    (np.zeros((0, 3)), np.zeros((0, 3))),
])
def test_bathtub_refuses_garbled_input(margins, sigmas):
    with pytest.raises(plots.PlotError):
        plots.bathtub(margins, sigmas)


def bathtub_curve(positions, centre, depth, slopes):
    """Rates whose logarithm falls linearly to depth at the centre, with its own slope each side"""
    left, right = slopes
    offset = positions - centre
    logs = np.where(offset < 0, depth - left * offset, depth + right * offset)
    return 10.0 ** np.minimum(logs, math.log10(0.5))


POSITIONS = np.round(np.arange(-100, 101) * 0.01, 10)


def test_opening_of_a_known_bathtub():
    rates = bathtub_curve(POSITIONS, 0.0, -20.0, (40.0, 40.0))
    width = plots.opening(POSITIONS, rates, 1e-12)
    report(f"symmetric bathtub: {width:.6f} UI")
    assert width == pytest.approx(0.4, abs=1e-9)

    # Take each edge from its own side
    rates = bathtub_curve(POSITIONS, 0.0, -20.0, (80.0, 40.0))
    width = plots.opening(POSITIONS, rates, 1e-12)
    report(f"unequal sides: {width:.6f} UI")
    assert width == pytest.approx(0.3, abs=1e-9)

    # Catch a target taken a decade away
    assert plots.opening(POSITIONS, rates, 1e-13) == pytest.approx(7 / 80 + 7 / 40, abs=1e-9)


@pytest.mark.parametrize("deep_first", [True, False])
def test_opening_takes_the_deepest_bathtub(deep_first):
    deep = bathtub_curve(POSITIONS, -0.5, -20.0, (40.0, 40.0))
    shallow = bathtub_curve(POSITIONS, 0.5, -14.0, (40.0, 40.0))
    if not deep_first:
        deep = bathtub_curve(POSITIONS, 0.5, -20.0, (40.0, 40.0))
        shallow = bathtub_curve(POSITIONS, -0.5, -14.0, (40.0, 40.0))
    rates = np.minimum(deep, shallow)
    width = plots.opening(POSITIONS, rates, 1e-12)
    report(f"deep bathtub {'first' if deep_first else 'second'}: {width:.6f} UI")
    assert width == pytest.approx(0.4, abs=1e-9)


def test_opening_of_a_closed_eye_is_zero():
    rates = bathtub_curve(POSITIONS, 0.0, -8.0, (40.0, 40.0))
    assert plots.opening(POSITIONS, rates, 1e-12) == 0.0


def test_opening_with_rates_below_the_smallest_double():
    rates = bathtub_curve(POSITIONS, 0.0, -20.0, (40.0, 40.0))
    rates[95:106] = 0.0
    assert plots.opening(POSITIONS, rates, 1e-12) == pytest.approx(0.4, abs=1e-9)


def test_opening_needs_the_scan_to_reach_past_the_target():
    rates = bathtub_curve(POSITIONS, 0.0, -20.0, (5.0, 40.0))
    with pytest.raises(plots.PlotError):
        plots.opening(POSITIONS, rates, 1e-12)


@pytest.mark.parametrize("change", ["nan", "negative", "above_one", "order", "length", "target"])
def test_opening_refuses_garbled_input(change):
    positions = POSITIONS.copy()
    rates = bathtub_curve(POSITIONS, 0.0, -20.0, (40.0, 40.0))
    target = 1e-12
    if change == "nan":
        rates[3] = np.nan
    elif change == "negative":
        rates[3] = -1e-3
    elif change == "above_one":
        rates[3] = 1.5
    elif change == "order":
        positions = positions[::-1]
    elif change == "length":
        rates = rates[:-1]
    else:
        target = 1.0
    with pytest.raises(plots.PlotError):
        plots.opening(positions, rates, target)


class IdealModel:
    """A far end that repeats each level three UI later, scaled by a half sine over the UI"""

    phases = 8
    delay = 3
    amplitude = 0.1

    def network_delay(self):
        return self.delay * plots.UI

    def levels(self, symbols, pu_code, pd_code):
        levels = np.where(np.asarray(symbols) >= 8, self.amplitude, -self.amplitude)
        return levels, np.full(levels.shape, 50.0)

    def shape(self):
        return np.sin(np.pi * (np.arange(self.phases) + 0.5) / self.phases)

    def far_end(self, levels, ohms):
        delayed = np.concatenate((np.zeros(self.delay), levels[:-self.delay]))
        return delayed[:, None] * self.shape()[None, :]

    def jitter_variance(self, levels, ohms, sigma, phases):
        return np.zeros((len(levels), len(list(phases))))


def test_model_bathtub_centres_on_the_delay():
    model = IdealModel()
    positions, rates, heights = plots.model_bathtub(model, (7, 7), count=512, preroll=16)
    report(f"heights {np.round(heights * 1e3, 1).tolist()}")
    assert positions.tolist() == pytest.approx([shift + k / 8 for shift in (2, 3, 4) for k in range(8)])

    # The delayed UI holds the half sine, the UI either side holds other bits
    middle = slice(8, 16)
    assert heights[middle] == pytest.approx(2 * model.amplitude * model.shape(), rel=1e-9)
    assert np.all(heights[:8] < 0) and np.all(heights[16:] < 0)
    noise = plots.farend.NOISE_VOLT_RMS
    expected = [tail(model.amplitude * value / noise) for value in model.shape()]
    assert rates[middle] == pytest.approx(expected, rel=1e-9, abs=1e-300)
    assert np.all(rates[:8] > 0.1)


# Training plot
def training_record(**changes):
    record = {"pre": 2, "post": 40, "cursors_v": [0.01, 0.02, 0.2] + [0.05 * 0.8 ** k for k in range(40)],
              "offset_v": 0.001, "residual_v": 0.0005, "trained_steps": [-60, 300, -100, 20, -10, 5, -3, 2],
              "model_cursors": [0.0] * 30 + [0.01, 0.05, 0.3, 0.1] + [0.0] * 31, "model_span": 32,
              "model_steps": [-58, 302, -98, 21, -9, 6, -3, 1]}
    record.update(changes)
    return record


def write_record(folder, record):
    path = folder / "training.json"
    path.write_text(json.dumps(record))
    return path


def test_training_record_known_answer(tmp_path):
    record = plots.load_training(write_record(tmp_path, training_record()))
    assert record["cursors_v"][record["pre"]] == 0.2 and record["trained_steps"][1] == 300


@pytest.mark.parametrize("changes", [{"cursors_v": [0.1] * 42}, {"model_steps": [1] * 7},
                                     {"cursors_v": [0.01, 0.02, -0.2] + [0.0] * 40},
                                     {"model_cursors": [float("nan")] * 65}])
def test_training_record_garbled(tmp_path, changes):
    with pytest.raises(plots.PlotError):
        plots.load_training(write_record(tmp_path, training_record(**changes)))


def test_training_record_missing(tmp_path):
    record = training_record()
    del record["residual_v"]
    with pytest.raises(plots.PlotError):
        plots.load_training(write_record(tmp_path, record))
    with pytest.raises(plots.PlotError):
        plots.load_training(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(plots.PlotError):
        plots.load_training(tmp_path / "bad.json")


def test_training_plot_writes_a_png(tmp_path):
    records = {"tt": training_record(), "slow": training_record()}
    plots.plot_training(records, "test run", tmp_path / "training.png")
    assert (tmp_path / "training.png").stat().st_size > 1000


# Lane eyes from a sign-off run
CASE = Path(__file__).resolve().parent / "cases" / "results"

# Far-end amplitude and the lateness of each rising and earliness of each falling zero crossing, per corner
FAR_ENDS = {"tt": (0.100, 50e-12), "slow": (0.080, 60e-12), "fast": (0.120, 40e-12)}

# The same at 2 Gb/s for each mode, as the case's lane logs print them
LANE_FAR_ENDS = {("tt", "8tap"): (0.10505, 77e-12), ("slow", "8tap"): (0.09545, 87e-12),
                 ("fast", "8tap"): (0.11155, 72e-12), ("tt", "off"): (0.0200, 192e-12),
                 ("slow", "off"): (0.0060, 217e-12), ("fast", "off"): (0.0350, 177e-12)}

# Flat top of the far end, in the eye scan's steps of 1/100 UI
FLAT_STEPS = 4


def ramps(bits, start, ui, half, late, low, high):
    """Breakpoints of NRZ bits from start, each transition a linear ramp centred late after rising edges"""
    times, values = [0.0], [high if bits[0] else low]
    for k in np.flatnonzero(np.diff(bits)) + 1:
        centre = start + k * ui + (late if bits[k] else -late)
        times += [centre - half, centre + half]
        values += [high if bits[k - 1] else low, high if bits[k] else low]
    return np.array(times), np.array(values)


def write_raw(path, vectors):
    """A binary ngspice raw file of one real transient plot"""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: synthetic 3 Gb/s lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def write_lane3g_raw(path, corner, invert=(), sign=1.0):
    """The 3 Gb/s 8-tap run of the corner, as FAR_ENDS gives it"""
    amplitude, late = FAR_ENDS[corner]
    write_lane_raw(path, plots.lane3g_bench().EQUALISED, corner, amplitude, late, invert, sign)


def write_lane_raw(path, plan, corner, amplitude, late, invert=(), sign=1.0):
    """A run's far end, pads and word clock, its eye 2 amplitude high and 1 - 2 late / UI wide

    Every far-end transition is a linear ramp that leaves a flat top of FLAT_STEPS scan steps
    in the middle of the UI, so that the bench's scan centres on it. Bits in invert are sent
    wrong at the far end only.
    """
    vdd = spice.corners()[corner]["vdd"]
    ui = plan.ui
    window = plan.first_window()
    bits = np.array(prbs.prbs7(plan.words * plan.rate.word_bits + 1))
    stop = plan.stop_time() + 2e-9

    # Draw the far end 3 ns into its search span, and the pads 4 ns after word 0's window opens
    sent = bits.copy()
    sent[list(invert)] ^= 1
    half = (ui - 2 * late - FLAT_STEPS * ui / 100) / 2
    far_start = window + 3e-9 + channel.phase_delay(plots.lane_bench().CHANNEL)
    far_times, far_values = ramps(sent, far_start, ui, half, late, -amplitude, amplitude)
    pad_times, pad_values = ramps(bits, window + 4e-9, ui, 30e-12, 0.0, -0.2, 0.2)

    # Raise wclk 300 ps after each window opens
    rises = window + 300e-12 + 8e-9 * np.arange(-2, int(stop / 8e-9) + 2)
    clock_times = np.sort(np.concatenate([rises - 25e-12, rises + 25e-12, rises + 3975e-12, rises + 4025e-12]))
    clock_values = np.tile([0.0, vdd, vdd, 0.0], len(rises))

    # Sample every waveform at every breakpoint, which keeps each one exact
    t = np.unique(np.concatenate([far_times, pad_times, clock_times, [0.0, stop]]))
    t = t[(t >= 0) & (t <= stop)]
    far = sign * np.interp(t, far_times, far_values)
    pads = np.interp(t, pad_times, pad_values)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_raw(path, {"time": t, "v(wclk)": np.interp(t, clock_times, clock_values), "v(rxp)": vdd / 2 + far / 2,
                     "v(rxn)": vdd / 2 - far / 2, "v(txp)": vdd / 2 + pads / 2, "v(txn)": vdd / 2 - pads / 2,
                     "vlane#branch": np.full(t.shape, -0.01)})


# The case's lanes print figures at these corners and stop at slow_cold
MEASURED = ("tt", "slow", "fast")
STOPS = {"lane": "lane: failed: launch table has no slow_cold fall row",
         "lane3g": "lane3g: failed: launch table has no slow_cold fall row"}


def write_lane_raws(folder, corner):
    """Both 2 Gb/s runs of a corner, as LANE_FAR_ENDS gives them"""
    plan = plots.lane_bench().PLAN
    for mode in plots.MODES:
        amplitude, late = LANE_FAR_ENDS[corner, mode]
        write_lane_raw(folder / "spec" / "lane" / corner / mode / "lane.raw", plan, corner, amplitude, late)


@pytest.fixture
def run(tmp_path):
    """A copy of the synthetic sign-off run with the raw files of each lane corner that has figures"""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    for corner in MEASURED:
        write_lane3g_raw(folder / "spec" / "lane3g" / corner / "8tap" / "lane.raw", corner)
        write_lane_raws(folder, corner)
    return folder


def with_slow_cold(run):
    """Give slow_cold the slow corner's logs and raw files, as a later run with full figures there would"""
    for bench in ("lane", "lane3g"):
        slow = run / "spec" / bench / "slow"
        cold = run / "spec" / bench / "slow_cold"
        shutil.rmtree(cold)
        shutil.copytree(slow, cold)
        log = cold / "command.log"
        log.write_text(log.read_text().replace("benches at slow in", "benches at slow_cold in"))


def test_eyes_known_answer(run, capsys):
    eyes, stopped = plots.lane_eyes(run)
    printed = capsys.readouterr().out
    report(printed)
    assert stopped == {"slow_cold": STOPS["lane"]}
    assert f"plots: lane at slow_cold: nothing to draw, the bench stopped before it printed a figure: " \
           f"{STOPS['lane']}" in printed
    assert sorted(eyes) == sorted((corner, mode) for corner in MEASURED for mode in plots.MODES)
    ui = plots.lane_bench().UI
    for (corner, mode), (amplitude, late) in LANE_FAR_ENDS.items():
        t, far, start, eye = eyes[corner, mode]
        report(f"{corner} {mode}: {eye.height * 1e3:.3f} mV by {eye.width_ui:.2f} UI, "
               f"expected {2 * amplitude * 1e3:.1f} mV by about {1 - 2 * late / ui:.2f} UI")
        assert (eye.errors, eye.bits) == (0, 127)
        assert eye.height == pytest.approx(2 * amplitude, rel=1e-9)
        assert eye.width_ui == pytest.approx(1 - 2 * late / ui, abs=0.025)


def test_eyes_plot_leaves_out_the_stopped_corner(run, tmp_path, capsys):
    output = tmp_path / "eye_corners.png"
    assert plots.main(["eyes", "--run", str(run), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert "plots: lane at slow_cold: nothing to draw" in printed
    assert "plots: slow_cold" not in printed
    assert 1000 < output.stat().st_size < 200_000


def test_eyes_plot_draws_slow_cold_with_figures(run, tmp_path, capsys):
    with_slow_cold(run)
    eyes, stopped = plots.lane_eyes(run)
    assert stopped == {}
    assert [corner for corner, mode in eyes if mode == "8tap"] == ["tt", "slow", "fast", "slow_cold"]
    assert eyes["slow_cold", "8tap"][3] == eyes["slow", "8tap"][3]
    output = tmp_path / "eye_corners.png"
    assert plots.main(["eyes", "--run", str(run), "--name", "test run", "--output", str(output)]) == 0
    assert "nothing to draw" not in capsys.readouterr().out
    assert 1000 < output.stat().st_size < 200_000


@pytest.mark.parametrize("text", ["", "blocks: benches at slow_cold in /run/spec/lane/slow_cold/model\n",
                                  "lane: launch table has no slow_cold fall row\n",
                                  "lane: failed: launch table has no slow_cold fall row\nTraceback\n",
                                  "lane: FFE 8tap: 0 errors in 127 bits, eye 190.9 mV by 0.650 UI\n"
                                  "bit_errors = 0\nlane: failed: ngspice stopped\n"])
def test_eyes_refuse_a_garbled_slow_cold_log(run, tmp_path, text):
    (run / "spec" / "lane" / "slow_cold" / "command.log").write_text(text)
    with pytest.raises((plots.PlotError, plots.results.ResultsError), match="lane/slow_cold/command.log"):
        plots.lane_eyes(run)
    output = tmp_path / "eye_corners.png"
    assert plots.main(["eyes", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("bench, plot", [("lane", "eyes"), ("lane3g", "eyes3g"), ("lane3g", "training")])
def test_plots_refuse_a_missing_slow_cold_folder(run, tmp_path, bench, plot):
    shutil.rmtree(run / "spec" / bench / "slow_cold")
    output = tmp_path / "plot.png"
    assert plots.main([plot, "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


def test_plots_refuse_a_run_without_figures(run):
    for corner in MEASURED:
        (run / "spec" / "lane3g" / corner / "command.log").write_text(
            f"lane3g: failed: launch table has no {corner} fall row\n")
    with pytest.raises(plots.PlotError, match="at none of its corners"):
        plots.lane3g_eyes(run)


def test_plots_refuse_a_missing_report(run, tmp_path):
    (run / "report.json").unlink()
    output = tmp_path / "eye_corners_3g.png"
    assert plots.main(["eyes3g", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("order", [1, -1])
def test_eye_scale_takes_the_largest_magnitude_of_any_corner(order):
    small = np.array([[0.0, -40.0], [1.0, 35.0]])
    large = np.array([[0.0, 20.0], [1.0, -250.0]])
    traces = [small, large][::order]
    assert plots.eye_scale(traces) == pytest.approx((-275.0, 275.0))
    with pytest.raises(plots.PlotError):
        plots.eye_scale([np.array([[0.0, np.nan]]), small][::order])


def test_plots_refuse_a_corner_without_a_colour():
    assert plots.colour("slow_cold") != plots.colour("slow")
    with pytest.raises(plots.PlotError, match="fast_hot"):
        plots.colour("fast_hot")


def test_eyes3g_known_answer(run):
    eyes, ui, stopped = plots.lane3g_eyes(run)
    assert stopped == {"slow_cold": STOPS["lane3g"]}
    assert sorted(eyes) == sorted((corner, "8tap") for corner in MEASURED)
    assert ui == pytest.approx(8e-9 / 24, rel=1e-12)
    for corner, (amplitude, late) in FAR_ENDS.items():
        t, far, start, eye = eyes[corner, "8tap"]
        report(f"{corner}: {eye.height * 1e3:.3f} mV by {eye.width_ui:.2f} UI, "
               f"expected {2 * amplitude * 1e3:.0f} mV by about {1 - 2 * late / ui:.2f} UI")
        assert (eye.errors, eye.bits) == (0, 127)
        assert eye.height == pytest.approx(2 * amplitude, rel=1e-9)
        assert eye.width_ui == pytest.approx(1 - 2 * late / ui, abs=0.015)

        # Fold on the bench's own start: bit 0 of the measured bits sampled at the eye's phase
        samples = np.interp(start + eye.phase + ui * np.arange(3), t, far)
        assert np.all(np.abs(samples) == pytest.approx(amplitude, rel=1e-9))


def test_eyes3g_plot_writes_a_png(run, tmp_path, capsys):
    output = tmp_path / "eye_corners_3g.png"
    assert plots.main(["eyes3g", "--run", str(run), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert f"plots: lane3g at slow_cold: nothing to draw, the bench stopped before it printed a figure: " \
           f"{STOPS['lane3g']}" in printed
    assert 1000 < output.stat().st_size < 200_000


def test_eyes3g_draw_slow_cold_with_figures(run):
    with_slow_cold(run)
    eyes, ui, stopped = plots.lane3g_eyes(run)
    assert stopped == {}
    assert list(eyes) == [(corner, "8tap") for corner in ("tt", "slow", "fast", "slow_cold")]
    assert eyes["slow_cold", "8tap"][3].height == pytest.approx(2 * FAR_ENDS["slow"][0], rel=1e-9)


@pytest.mark.parametrize("change", ["height", "width", "errors", "inverted", "missing_raw", "missing_corner"])
def test_eyes3g_refuse_a_run_that_is_not_the_log(run, tmp_path, change):
    folder = run / "spec" / "lane3g" / "slow"
    log = folder / "command.log"
    raw = folder / "8tap" / "lane.raw"
    if change == "height":
        log.write_text(log.read_text().replace("eye_height_mv = 160.00", "eye_height_mv = 160.01"))
    elif change == "width":
        log.write_text(log.read_text().replace("eye_width_ui = 0.6300", "eye_width_ui = 0.6400"))
    elif change == "errors":
        write_lane3g_raw(raw, "slow", invert=[4 * 24 + 60])
    elif change == "inverted":
        write_lane3g_raw(raw, "slow", sign=-1.0)
    elif change == "missing_raw":
        raw.unlink()
    else:
        shutil.rmtree(folder)
    with pytest.raises((plots.PlotError, plots.results.ResultsError), match="lane3g/slow"):
        plots.lane3g_eyes(run)
    output = tmp_path / "eye_corners_3g.png"
    assert plots.main(["eyes3g", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


def test_training_plot_from_the_run(tmp_path, capsys):
    output = tmp_path / "training_3g.png"
    assert plots.main(["training", "--run", str(CASE), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert [line.split(":")[1].strip() for line in printed.splitlines() if "main cursor" in line] == list(MEASURED)
    assert f"plots: lane3g at slow_cold: nothing to draw, the bench stopped before it printed a figure: " \
           f"{STOPS['lane3g']}" in printed
    assert 1000 < output.stat().st_size < 200_000


def test_training_plot_draws_slow_cold_with_figures(run, tmp_path, capsys):
    with_slow_cold(run)
    output = tmp_path / "training_3g.png"
    assert plots.main(["training", "--run", str(run), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    assert "plots: slow_cold: main cursor 118.5 mV" in printed and "nothing to draw" not in printed


def test_training_plot_refuses_a_garbled_slow_cold_log(run, tmp_path):
    (run / "spec" / "lane3g" / "slow_cold" / "command.log").write_text("lane3g: trained taps c-1 .. c6\n")
    output = tmp_path / "training_3g.png"
    assert plots.main(["training", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


# Codes over the ramp, at the corners that the model's rows name
def test_codes_plot_at_the_model_corners(tmp_path, capsys):
    output = tmp_path / "ramp_codes.png"
    assert plots.main(["codes", "--run", str(CASE), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert "plots: tt: codes 8 and 7 at the ramp's start, 6 and 6 at its end" in printed
    assert "plots: fast: codes 6 and 6 at the ramp's start, 5 and 5 at its end" in printed
    assert "slow_cold" not in printed
    assert 1000 < output.stat().st_size < 200_000


def test_codes_plot_refuses_a_missing_loop(run, tmp_path):
    (run / "spec" / "model" / "slow" / "loop" / "loop_results.json").unlink()
    output = tmp_path / "ramp_codes.png"
    assert plots.main(["codes", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


def test_training_plot_refuses_a_missing_corner(run, tmp_path):
    (run / "spec" / "lane3g" / "fast" / "training.json").unlink()
    output = tmp_path / "training_3g.png"
    assert plots.main(["training", "--run", str(run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


# Bathtub at the corners that the model's rows name, on the ideal far end in place of the run's block benches
def test_bathtub_at_the_model_corners(monkeypatch, tmp_path, capsys):
    characterised = []
    monkeypatch.setattr(plots, "model_setting", lambda run, corner, folder: corner)
    monkeypatch.setattr(plots.blocks, "characterise", lambda setting: characterised.append(setting) or setting)
    monkeypatch.setattr(plots.farend.Model, "from_blocks", lambda parts: IdealModel())
    monkeypatch.setattr(plots, "check_model", lambda model, codes, run, corner: None)
    output = tmp_path / "bathtub.png"
    assert plots.main(["bathtub", "--run", str(CASE), "--name", "test run", "--folder", str(tmp_path / "model"),
                       "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert characterised == ["tt", "slow", "fast"]
    assert "plots: slow at codes 9 and 8:" in printed and "slow_cold" not in printed
    assert 1000 < output.stat().st_size < 200_000


# A 3 Gb/s corner whose eye closed, from the closed case's slow_cold log
CLOSED_CASE = Path(__file__).resolve().parent / "cases" / "results_closed"

# Ones 100 and 101 go out as zeros inside a run of zeros and zero 107 as a one inside a run of ones, which holds
# the far end at the wrong level through whole UIs, so no phase opens and every phase gives -2 amplitude
CLOSED_FAR_END = (0.044525, 60e-12)
CLOSED_BITS = (100, 101, 107)


@pytest.fixture
def closed_run(run):
    """The run with the closed case's 3 Gb/s slow_cold log and a raw file that gives its figures"""
    shutil.copytree(CLOSED_CASE / "spec", run / "spec", dirs_exist_ok=True)
    write_lane_raw(run / "spec" / "lane3g" / "slow_cold" / "8tap" / "lane.raw", plots.lane3g_bench().EQUALISED,
                   "slow_cold", *CLOSED_FAR_END, invert=CLOSED_BITS)
    return run


def test_eyes3g_draw_a_closed_slow_cold(closed_run, tmp_path, capsys):
    eyes, ui, stopped = plots.lane3g_eyes(closed_run)
    assert stopped == {}
    assert list(eyes) == [(corner, "8tap") for corner in ("tt", "slow", "fast", "slow_cold")]
    eye = eyes["slow_cold", "8tap"][3]
    report(f"slow_cold: {eye.height * 1e3:.3f} mV by {eye.width_ui:.2f} UI, {eye.errors} errors")
    assert eye.height == pytest.approx(-2 * CLOSED_FAR_END[0], rel=1e-9)
    assert (eye.width_ui, eye.errors, eye.bits) == (0.0, 63, 127)
    assert eyes["slow", "8tap"][3].height == pytest.approx(2 * FAR_ENDS["slow"][0], rel=1e-9)

    output = tmp_path / "eye_corners_3g.png"
    assert plots.main(["eyes3g", "--run", str(closed_run), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert "plots: 3 Gb/s slow_cold: 63 errors in 127 bits, eye -89.05 mV by 0.0000 UI" in printed
    assert "nothing to draw" not in printed
    assert 1000 < output.stat().st_size < 200_000


def test_eyes3g_refuse_a_closed_log_on_an_open_run(closed_run, tmp_path):
    write_lane_raw(closed_run / "spec" / "lane3g" / "slow_cold" / "8tap" / "lane.raw",
                   plots.lane3g_bench().EQUALISED, "slow_cold", *FAR_ENDS["slow"])
    with pytest.raises(plots.PlotError, match="lane3g/slow_cold"):
        plots.lane3g_eyes(closed_run)


@pytest.mark.parametrize("old, new", [
    ("lane3g: the transistors' eye is closed, so the model's height and width errors have no figure\n", ""),
    ("model_eye_width_ui = 0.5400\n", "model_eye_width_ui = 0.5400\neye_model_error_pct = 26.63\n"
                                      "eye_model_width_error_pct = 0.00\n"),
    ("eye_height_mv = -89.05\neye_width_ui = 0.0000", "eye_height_mv = 89.05\neye_width_ui = 0.1200"),
])
def test_eyes3g_refuse_a_closed_log_that_does_not_add_up(closed_run, tmp_path, old, new):
    log = closed_run / "spec" / "lane3g" / "slow_cold" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(plots.results.ResultsError, match="lane3g/slow_cold/command.log"):
        plots.lane3g_eyes(closed_run)
    output = tmp_path / "eye_corners_3g.png"
    assert plots.main(["eyes3g", "--run", str(closed_run), "--name", "test run", "--output", str(output)]) == 1
    assert not output.exists()


def test_training_plot_draws_a_closed_slow_cold(closed_run, tmp_path, capsys):
    output = tmp_path / "training_3g.png"
    assert plots.main(["training", "--run", str(closed_run), "--name", "test run", "--output", str(output)]) == 0
    printed = capsys.readouterr().out
    report(printed)
    assert "plots: slow_cold: main cursor 118.5 mV, taps -61 +281 -135 +14 -11 +1 -3 +2 (/512)" in printed
    assert "nothing to draw" not in printed
    assert 1000 < output.stat().st_size < 200_000
