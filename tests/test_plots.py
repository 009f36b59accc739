"""Bathtub measurement tests"""

import json
import math

import numpy as np
import pytest

from jurtex import plots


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
