"""Far-end model tests"""

import numpy as np
import pytest

from jurtex import blocks, farend, measure, prbs, rates, slots

UI = blocks.UI
VDD = 1.8


def report(text):
    print(text, flush=True)


def ideal_ports(series_ohm=0.0, rate=rates.RATE_2G):
    """A channel of one series resistor, so the far end follows the source at once"""
    freqs = blocks.model_freqs(rate)
    one = np.ones(freqs.size, dtype=complex)
    abcd = np.array([[one, series_ohm * one], [0 * one, one]])
    return blocks.ChannelPorts(freqs, abcd)


def gaussian_edges(freqs, sigma=20e-12):
    spectrum = np.exp(-0.5 * (2 * np.pi * freqs * sigma) ** 2).astype(complex)
    return farend.Edges(freqs, spectrum, spectrum.copy(), 1.0, 0.0, 0.0)


def ideal_timing(rate=rates.RATE_2G, position=None):
    """Stream timing with no error, or with the position terms given in s"""
    position = np.zeros((4, 4, 2)) if position is None else position
    return slots.StreamTiming(rate.name, rate.ui, position, np.zeros((4, 7, 2)), np.zeros(4), np.zeros(4))


def ideal_model(timing=None, series_ohm=0.0, pad_farad=1e-18, rate=rates.RATE_2G, receiver_farad=1e-18,
                sigma=20e-12):
    side = np.full((2, 2, 16), 50.0)
    legs = blocks.LegTable(side, side.copy())
    parts = blocks.Blocks("tt", VDD, 27.0, legs, blocks.ReplicaTable.from_driver(legs), None,
                          timing or ideal_timing(rate), 0.0, "none", ideal_ports(series_ohm, rate), rate=rate)
    network = farend.Network(parts.channel, pad_farad=pad_farad, receiver_farad=receiver_farad)
    return farend.Model(parts, network, gaussian_edges(network.freqs, sigma))


def test_side_levels_of_the_sst_driver():
    (vp, rp), (vn, rn) = farend.side_levels(np.array([0, 15, 5]), 50.0, 50.0, VDD)
    report(f"txp {vp.round(4).tolist()} V, txn {vn.round(4).tolist()} V, {rp.round(2).tolist()} ohm")
    assert np.allclose(vp, [0.0, VDD, VDD * 5 / 15])
    assert np.allclose(vn, [VDD, 0.0, VDD * 10 / 15])
    assert np.allclose(rp, 50.0) and np.allclose(rn, 50.0)


def test_stronger_pull_up_raises_the_middle_level():
    (vp, rp), _ = farend.side_levels(np.array([7]), 40.0, 60.0, VDD)
    up, down = 7 / (15 * 40.0), 8 / (15 * 60.0)
    assert vp[0] == pytest.approx(VDD * up / (up + down))
    assert rp[0] == pytest.approx(1 / (up + down))
    with pytest.raises(farend.ModelError):
        farend.side_levels(np.array([16]), 50.0, 50.0, VDD)


def test_differential_levels_have_the_bit_sign():
    levels, _ = farend.differential_levels(np.array([0, 15]), 50.0, 50.0, VDD)
    assert levels[0] == pytest.approx(-VDD) and levels[1] == pytest.approx(VDD)


def test_network_divides_at_dc():
    network = farend.Network(ideal_ports(7.0))
    pad = network.pad_transfer(50.0)[0].real
    far = network.far_transfer(50.0)[0].real
    report(f"pad {pad:.4f}, far {far:.4f} of the source at DC")
    assert pad == pytest.approx(57.0 / 107.0)
    assert far == pytest.approx(50.0 / 107.0)


def test_far_end_settles_to_each_level():
    model = ideal_model()
    levels = np.array([-1.0] * 20 + [1.0] * 20 + [0.2] * 20)
    far = model.far_end(levels, np.full(levels.size, 50.0), phases=[32])[:, 0]
    report(f"far end at the run ends {far[19]:.4f}, {far[39]:.4f}, {far[59]:.4f} V")
    assert far[19] == pytest.approx(-0.5, abs=1e-3)
    assert far[39] == pytest.approx(0.5, abs=1e-3)
    assert far[59] == pytest.approx(0.1, abs=1e-3)


def test_stream_offset_moves_its_share_of_the_crossing_late():
    # Stream 3 carries 8 of 15 legs, so a full-swing crossing moves by about 8/15 of its offset
    for late in (8e-12, -8e-12):
        position = np.zeros((4, 4, 2))
        position[3, 2, 0] = late
        model = ideal_model(ideal_timing(position=position))
        times, far = model.waveform(np.array([0] * 10 + [15] * 10), 7, 7)
        crossing = slots.pad_crossings(times, far)[0][0]
        report(f"stream 3 rising in position 2 late by {late * 1e12:+.0f} ps: "
               f"full swing crosses at {(crossing - 10 * UI) * 1e12:+.2f} ps")
        assert crossing - 10 * UI == pytest.approx(late * 8 / 15, abs=0.5e-12)

    # Its falling edges and the other positions keep to the grid
    times, far = model.waveform(np.array([15] * 10 + [0] * 10), 7, 7)
    assert slots.pad_crossings(times, far)[0][0] - 10 * UI == pytest.approx(0.0, abs=0.2e-12)
    times, far = model.waveform(np.array([0] * 9 + [15] * 10), 7, 7)
    assert slots.pad_crossings(times, far)[0][0] - 9 * UI == pytest.approx(0.0, abs=0.2e-12)


def test_jitter_moves_the_sample_on_the_edge():
    model = ideal_model()
    levels = np.array([-1.0] * 10 + [1.0] * 10)
    jitter = np.zeros(levels.size)
    jitter[10] = 3e-12
    plain = model.far_end(levels, 50.0, phases=[0])[10, 0]
    late = model.far_end(levels, 50.0, phases=[0], jitter=jitter)[10, 0]
    variance = model.jitter_variance(levels, 50.0, 3e-12, phases=[0])[10, 0]
    report(f"sample on the edge {plain:.4f} V, {late:.4f} V with the edge 3 ps late, sigma {np.sqrt(variance) * 1e3:.2f} mV")
    assert late < plain
    assert np.sqrt(variance) == pytest.approx(plain - late, rel=0.05)


def test_far_end_rejects_garbled_levels():
    model = ideal_model()
    with pytest.raises(farend.ModelError):
        model.far_end(np.array([0.0, np.nan, 1.0]), 50.0, phases=[0])
    with pytest.raises(farend.ModelError):
        model.far_end(np.array([1.0]), 50.0, phases=[0])


def test_eye_of_a_flat_channel_is_the_full_swing():
    model = ideal_model()
    bits = prbs.prbs7(64 + 127 + 1)
    eye, _, _ = model.eye(bits, "off", 7, 7)
    report(f"flat channel eye {eye.height * 1e3:.1f} mV, {eye.width_ui:.2f} UI, {eye.errors} errors")
    assert eye.height == pytest.approx(VDD, rel=0.01)
    assert eye.width_ui > 0.85
    assert eye.errors == 0


def test_series_resistance_shrinks_the_eye():
    bits = prbs.prbs7(64 + 127 + 1)
    flat = ideal_model().eye(bits, "off", 7, 7)[0].height
    lossy = ideal_model(series_ohm=50.0).eye(bits, "off", 7, 7)[0].height
    assert lossy == pytest.approx(flat * 100 / 150, rel=0.01)


def test_eye_needs_the_bits_it_measures():
    with pytest.raises(farend.ModelError):
        ideal_model().eye(prbs.prbs7(100), "off", 7, 7)
    with pytest.raises((ValueError, measure.MeasureError)):
        ideal_model().eye([0, 1, 2] * 80, "off", 7, 7)


def test_source_edges_recover_the_swing_of_a_model_record():
    model = ideal_model()
    bits = np.array(blocks.EDGE_BITS)
    times, far = model.waveform(np.concatenate(([0] * 8, bits * 15)), 7, 7)
    start = 8 * UI
    record = blocks.EdgeRecord(times, far, bits, start, 7, 7)
    edges = farend.source_edges(record, model.network, model.parts.legs, 27.0, VDD)
    report(f"swing ratio {edges.swing_ratio:.4f}, pad 20-80 % {edges.pad_rise_2080 * 1e12:.1f} ps")
    assert edges.swing_ratio == pytest.approx(1.0, abs=0.02)
    assert edges.pad_rise_2080 == pytest.approx(edges.pad_fall_2080, rel=0.05)


def test_codes_may_change_from_bit_to_bit():
    model = ideal_model()
    bits = prbs.prbs7(64 + 127 + 1)
    codes = np.array([7] * 100 + [8] * (len(bits) - 100))
    eye, _, _ = model.eye(bits, "off", codes, codes)
    assert eye.errors == 0
    with pytest.raises(farend.ModelError):
        model.eye(bits, "off", codes[:50], 7)


# Both rates


def test_model_steps_on_the_rate_unit_interval():
    for rate in (rates.RATE_2G, rates.RATE_3G):
        model = ideal_model(rate=rate)
        report(f"{rate.name}: UI {model.ui * 1e12:.2f} ps, {model.phases} steps of {model.step * 1e12:.4f} ps")
        assert model.ui == pytest.approx(rate.ui)
        assert model.phases == blocks.STEPS_PER_UI
        assert model.step * model.phases == pytest.approx(rate.ui, rel=1e-9)
    assert ideal_model(rate=rates.RATE_3G).ui == pytest.approx(1e-9 / 3)


def test_model_rejects_a_channel_of_the_other_rate():
    model = ideal_model(rate=rates.RATE_3G)
    parts = model.parts
    parts.channel = ideal_ports(rate=rates.RATE_2G)
    with pytest.raises(farend.ModelError, match="not 1/64"):
        farend.Model(parts, farend.Network(parts.channel), gaussian_edges(parts.channel.freqs))

    # Source edges from the other rate's grid fail too
    parts.channel = ideal_ports(rate=rates.RATE_3G)
    with pytest.raises(farend.ModelError, match="another grid"):
        farend.Model(parts, farend.Network(parts.channel), gaussian_edges(blocks.model_freqs()))


@pytest.mark.parametrize("rate", [rates.RATE_2G, rates.RATE_3G], ids=["2g", "3g"])
def test_waveform_crosses_on_the_rate_grid(rate):
    model = ideal_model(rate=rate)
    times, far = model.waveform(np.array([0] * 10 + [15] * 10 + [0] * 10), 7, 7)
    crossings, _ = slots.pad_crossings(times, far)
    report(f"{rate.name}: crossings at {np.round(crossings * 1e12, 1).tolist()} ps")
    assert crossings[:2] == pytest.approx([10 * rate.ui, 20 * rate.ui], abs=1e-12)


@pytest.mark.parametrize("rate", [rates.RATE_2G, rates.RATE_3G], ids=["2g", "3g"])
def test_eye_of_a_one_pole_channel_at_each_rate(rate):
    # An 8 pF receiver against 50 ohm source and 50 ohm load is one pole of 200 ps
    # Sharpen the edges, since a slow edge rounds the isolated bit's peak by a few percent
    tau = 25.0 * 8e-12
    model = ideal_model(rate=rate, receiver_farad=8e-12, sigma=4e-12)
    eye, _, _ = model.eye(prbs.prbs7(64 + 127 + 1), "off", 7, 7)

    # An isolated bit climbs from the far rail for one UI; PRBS7's longest run settles fully
    # The sampled peak of the isolated bit falls short of the ideal corner by a few samples' slope.
    expected = VDD * (1 - 2 * np.exp(-rate.ui / tau))
    report(f"{rate.name}: one-pole eye {eye.height * 1e3:.1f} mV, ideal {expected * 1e3:.1f} mV")
    assert 0.97 * expected < eye.height < 1.005 * expected
    assert eye.errors == 0


# Stream shares and kernels


def test_shares_sum_to_each_change():
    generator = np.random.default_rng(5)
    codes = generator.integers(0, 16, 200)
    changes = generator.normal(0.0, 1.0, 200)
    shares, rest = farend.stream_shares(changes, codes, 9)
    moved = codes != np.concatenate(([9], codes[:-1]))
    report(f"{np.count_nonzero(moved)} code changes, largest sum error {np.abs(shares.sum(axis=1) - changes)[moved].max():.2e}")
    assert np.allclose(shares.sum(axis=1)[moved], changes[moved])
    assert np.all(shares[~moved] == 0) and np.allclose(rest[~moved], changes[~moved]) and np.all(rest[moved] == 0)


def test_seven_to_eight_splits_into_four_shares_of_both_signs():
    for change, signs in ((1.0, [-1, -1, -1, 1]), (-1.0, [1, 1, 1, -1])):
        codes = np.array([7, 8]) if change > 0 else np.array([8, 7])
        shares, _ = farend.stream_shares(np.array([0.0, change]), codes, int(codes[0]))
        report(f"{codes[0]} to {codes[1]}: shares {shares[1].tolist()}")
        assert np.sign(shares[1]).tolist() == signs
        assert shares[1] == pytest.approx(change * np.array([-1.0, -2.0, -4.0, 8.0]))


def test_shares_split_by_legs_on_a_partial_change():
    # 0101 to 0110: stream 0 falls and stream 1 rises, 1 and 2 legs of the code step of 1
    shares, _ = farend.stream_shares(np.array([0.0, 0.3]), np.array([5, 6]), 5)
    assert shares[1] == pytest.approx([-0.3, 0.6, 0.0, 0.0])


@pytest.mark.parametrize("codes, previous", [([0, 16], 0), ([0.0, 1.0], 0), ([0], 0), ([0, 1], 17)])
def test_shares_reject_bad_codes(codes, previous):
    with pytest.raises(farend.ModelError):
        farend.stream_shares(np.array([0.0, 1.0]), np.array(codes), previous)


def test_kernels_are_cached_by_quantised_offset():
    model = ideal_model()
    first = model.kernel(50.0, [0], True, 1.10e-12)
    assert model.kernel(50.0, [0], True, 1.05e-12) is first
    assert model.kernel(50.0, [0], True, 1.30e-12) is not first
    assert model.kernel(50.0, [0], False, 1.10e-12) is not first
    assert len(model._kernels) == 3

    # A kernel four grid steps later, 125 quanta at 2 Gb/s, is the same response four steps later
    later = model.kernel(50.0, range(model.phases), True, 125 * farend.DELAY_QUANTUM).slope.ravel()
    plain = model.kernel(50.0, range(model.phases), True, 0.0).slope.ravel()
    report(f"kernels cached: {len(model._kernels)}; 31.25 ps later moves the peak slope by "
           f"{np.argmax(later) - np.argmax(plain)} steps")
    assert np.allclose(later[4:], plain[:-4], atol=1e-6 * plain.max())
    assert not np.allclose(later, plain, atol=1e-3 * plain.max())


def test_far_end_builds_one_kernel_per_offset_class():
    position = np.zeros((4, 4, 2))
    position[:, :, 0] = np.array([0.0, 0.1e-12, 3e-12, -2e-12])[:, None]
    model = ideal_model(ideal_timing(position=position))
    symbols = np.array([0, 0, 15, 15, 0, 0, 15, 15] * 4)
    levels, ohms = model.levels(symbols, 7, 7)
    model.far_end(levels, ohms, phases=[0], symbols=symbols)

    # Streams 0 and 1 share the grid's quantum, streams 2 and 3 have their own, falling all on it
    keys = sorted(key[2:] for key in model._kernels)
    report(f"kernels of the run: {keys} at each of {len(farend.BLEND_OHMS)} source resistances")
    assert keys == sorted([(True, 0), (True, 12), (True, -8), (False, 0)] * len(farend.BLEND_OHMS))


def test_far_end_needs_the_symbols_of_its_levels():
    model = ideal_model()
    levels, ohms = model.levels(np.array([0, 15, 0]), 7, 7)
    with pytest.raises(farend.ModelError):
        model.far_end(levels, ohms, symbols=np.array([0, 15]))


def test_model_rejects_timing_of_the_other_rate():
    with pytest.raises(farend.ModelError, match="timing"):
        ideal_model(ideal_timing(rates.RATE_2G), rate=rates.RATE_3G)


def test_full_swing_falls_back_without_symbols():
    # Without the symbols a change takes the legs' mean position term of its position and direction
    position = np.zeros((4, 4, 2))
    position[3, 2, 0] = 7.5e-12
    model = ideal_model(ideal_timing(position=position))
    symbols = np.array([0] * 10 + [15] * 10 + [0] * 10)
    levels, ohms = model.levels(symbols, 7, 7)
    plain = model.far_end(levels, ohms)
    split = model.far_end(levels, ohms, symbols=symbols)
    report(f"largest difference with and without symbols {np.abs(plain - split).max() * 1e3:.2f} mV")
    assert np.abs(plain - split).max() < 0.02
    crossing = slots.pad_crossings(np.arange(plain.size) * model.step, plain.ravel())[0][0]
    assert crossing - 10 * UI == pytest.approx(7.5e-12 * 8 / 15, abs=0.5e-12)
