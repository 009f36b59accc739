"""Model block bench tests"""

import numpy as np
import pytest

from jurtex import blocks, rates

UI = blocks.UI


def report(text):
    print(text, flush=True)


def table_text(name, value, halves="n"):
    lines = []
    for temp in blocks.TEMPERATURES:
        for supply in blocks.SUPPLIES:
            for code in range(blocks.CODES):
                for half in halves:
                    lines.append(f"table {name} {temp:g} {supply:g} {code} {half} {value(temp, supply, code, half)}")
    return "\n".join(lines) + "\n"


def test_bilinear_hits_the_ends_and_the_middle():
    table = np.array([[1.0, 2.0], [3.0, 5.0]])
    report(f"bilinear middle {blocks.bilinear(table, 42.5, 1.80):.4f}")
    assert blocks.bilinear(table, -20, 1.71) == pytest.approx(1.0)
    assert blocks.bilinear(table, -20, 1.89) == pytest.approx(2.0)
    assert blocks.bilinear(table, 105, 1.71) == pytest.approx(3.0)
    assert blocks.bilinear(table, 105, 1.89) == pytest.approx(5.0)
    assert blocks.bilinear(table, 42.5, 1.80) == pytest.approx(2.75)


def test_parse_tables_reads_every_entry():
    text = table_text("pu", lambda temp, supply, code, half: 60 - code + temp / 100 + supply)
    tables = blocks.parse_tables(text, ["pu"])
    report(f"parsed {tables['pu'].shape}, code 7 at 105 C and 1.89 V {tables['pu'][1, 1, 7]:.3f}")
    assert tables["pu"].shape == (2, 2, 16)
    assert tables["pu"][1, 1, 7] == pytest.approx(60 - 7 + 1.05 + 1.89)
    assert tables["pu"][0, 0, 0] == pytest.approx(60 - 0.2 + 1.71)


def test_parse_tables_with_halves_keeps_their_order():
    text = table_text("leg_a", lambda temp, supply, code, half: {"n": 50, "p": 49, "m": 51}[half], "npm")
    table = blocks.parse_tables(text, ["leg_a"], halves=3)["leg_a"]
    assert table.shape == (2, 2, 3, 16)
    assert np.all(table[:, :, 0] == 50) and np.all(table[:, :, 1] == 49) and np.all(table[:, :, 2] == 51)


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative"])
def test_parse_tables_fails_on_a_bad_table(damage):
    text = table_text("pd", lambda temp, supply, code, half: 50.0)
    lines = text.splitlines()
    if damage == "missing":
        lines.pop(17)
    elif damage == "garbled":
        lines[17] = lines[17].rsplit(" ", 1)[0] + " nan"
    else:
        lines[17] = lines[17].rsplit(" ", 1)[0] + " -3.0"
    with pytest.raises(blocks.BenchError):
        blocks.parse_tables("\n".join(lines), ["pd"])


def test_leg_table_interpolates_conductance():
    pull_up = np.empty((2, 2, 16))
    pull_up[0], pull_up[1] = 40.0, 60.0
    legs = blocks.LegTable(pull_up, pull_up.copy())
    middle = legs.ohms("pu", 3, 42.5, 1.71)
    report(f"40 and 60 ohm ends give {middle:.3f} ohm in the middle")
    assert middle == pytest.approx(1 / (0.5 / 40 + 0.5 / 60))
    assert np.allclose(legs.ohms("pd", np.array([0, 15]), np.array([-20, 105]), 1.8), [40.0, 60.0])
    with pytest.raises(blocks.BenchError):
        legs.ohms("pu", 16, 27, 1.8)


def test_nearest_code_picks_fifty_ohm():
    pull_up = np.broadcast_to(np.linspace(64, 40, 16), (2, 2, 16)).copy()
    legs = blocks.LegTable(pull_up, pull_up[:, :, ::-1].copy())
    assert legs.nearest_code("pu", 27, 1.8) == int(np.argmin(np.abs(np.linspace(64, 40, 16) - 50)))
    assert legs.nearest_code("pd", 27, 1.8) == 15 - legs.nearest_code("pu", 27, 1.8)


def synthetic_stream(bits, offsets, ui=UI, step=1e-12, edge=40e-12):
    """Differential waveform whose crossing of bit n's transition is late by offsets[n % 4, direction]"""
    times = np.arange(-ui, (len(bits) + 2) * ui, step)
    values = np.full(times.shape, -1.0)
    previous = 0
    for n, bit in enumerate(bits):
        if bit != previous:
            moment = n * ui + offsets[n % 4, 0 if bit else 1]
            ramp = np.clip((times - moment) / edge + 0.5, 0.0, 1.0)
            values += (2.0 if bit else -2.0) * ramp
        previous = bit
    return times, values


def test_slot_errors_recover_known_offsets():
    bits = blocks.slot_bits()
    offsets = np.array([[0.0, 2e-12], [5e-12, -1e-12], [-3e-12, 0.0], [1e-12, -4e-12]])
    times, values = synthetic_stream(bits, offsets)
    found = blocks.slot_errors(times + 7e-9, values, bits).offsets
    report(f"slot offsets found {np.round(found * 1e12, 2).tolist()} ps")

    # Offsets are relative to the grid fitted to all crossings, so compare differences
    assert np.allclose(found - found[0, 0], offsets - offsets[0, 0], atol=0.05e-12)
    assert found[1, 0] - found[3, 1] == pytest.approx(9e-12, abs=0.1e-12)


def test_slot_errors_tell_the_directions_apart():
    bits = blocks.slot_bits()
    for late_rise in (6e-12, -6e-12):
        offsets = np.zeros((4, 2))
        offsets[:, 0] = late_rise
        found = blocks.slot_errors(*synthetic_stream(bits, offsets), bits).offsets
        report(f"rising edges {late_rise * 1e12:+.0f} ps: rise minus fall {np.mean(found[:, 0] - found[:, 1]) * 1e12:+.2f} ps")
        assert np.mean(found[:, 0] - found[:, 1]) == pytest.approx(late_rise, abs=0.1e-12)


@pytest.mark.parametrize("damage", ["inverted", "missing_edge", "not_finite"])
def test_slot_errors_fail_on_a_bad_waveform(damage):
    bits = blocks.slot_bits()
    times, values = synthetic_stream(bits, np.zeros((4, 2)))
    if damage == "inverted":
        values = -values
    elif damage == "missing_edge":
        bits = list(bits)
        bits[9] = bits[8]
    else:
        values[100] = np.nan
    with pytest.raises(blocks.BenchError):
        blocks.slot_errors(times, values, bits)


def staircase(trip, steps=24, span=0.06, vdd=1.8):
    differences = np.linspace(-span / 2, span / 2, steps)
    high = differences > trip
    return differences, np.where(high, vdd, 0.0), np.where(high, 0.0, vdd)


@pytest.mark.parametrize("trip", [-0.011, 0.0043])
def test_comparator_offset_from_a_staircase(trip):
    differences, out, outb = staircase(trip)
    found = blocks.offset_from_decisions(differences, out, outb, 1.8)
    report(f"trip {trip * 1e3:+.1f} mV found {found * 1e3:+.2f} mV")
    assert found == pytest.approx(trip, abs=(differences[1] - differences[0]) / 2)


@pytest.mark.parametrize("damage", ["outside", "not_monotonic", "mid_rail", "falling"])
def test_comparator_offset_fails_on_bad_decisions(damage):
    differences, out, outb = staircase(0.0)
    if damage == "outside":
        differences, out, outb = staircase(0.5)
    elif damage == "not_monotonic":
        out[20], outb[20] = 0.0, 1.8
    elif damage == "mid_rail":
        out[15] = 0.9
    else:
        differences = differences[::-1]
    with pytest.raises(blocks.BenchError):
        blocks.offset_from_decisions(differences, out, outb, 1.8)


def test_ports_of_a_series_resistor():
    freqs = np.array([0.0, 1e9, 2e9])
    ohm = 7.2
    table = np.zeros((3, 17))
    table[:, 0] = freqs
    for offset in (1, 9):
        table[:, offset] = 1.0                  # open far end at the source's voltage
        table[:, offset + 2] = 0.0              # no current into an open line
        table[:, offset + 4] = 1.0 / ohm        # shorted far end current
        table[:, offset + 6] = -1.0 / ohm       # the source delivers it
    ports = blocks.ports_from_table(table)
    report(f"ABCD of {ohm} ohm: {ports.abcd[:, :, 1].real.tolist()}")
    assert np.allclose(ports.abcd[:, :, 1], [[1.0, ohm], [0.0, 1.0]])


def test_ports_reject_a_garbled_table():
    table = np.zeros((3, 17))
    table[:, 0] = [0, 1e9, 2e9]
    with pytest.raises((blocks.BenchError, FloatingPointError, ZeroDivisionError)):
        with np.errstate(divide="raise", invalid="raise"):
            blocks.ports_from_table(table)


def test_replica_from_the_driver_has_half_trim_units():
    side = np.broadcast_to(1.0 / np.linspace(1 / 64, 1 / 40, 16), (2, 2, 16)).copy()
    replica = blocks.ReplicaTable.from_driver(blocks.LegTable(side, side.copy()))
    pull_up, pull_down = replica.at(27.0, 1.8)
    trim = 1 / 40 - 1 / 64
    report(f"half unit {pull_up.plus_siemens * 1e3:.4f} mS for a trim unit of {trim / 15 * 1e3:.4f} mS")
    assert pull_up.ohms(7) == pytest.approx(side[0, 0, 7])
    assert pull_up.plus_siemens == pytest.approx(trim / 15 / 2)
    assert pull_down.minus_siemens == pytest.approx(trim / 15 / 2)
    assert np.allclose(replica.leg_b_ohms(27.0, 1.8), side[0, 0])


def test_setting_takes_signoff_files(monkeypatch, tmp_path):
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("CORNER", "slow"), ("VDD", "1.71"), ("TEMP", "105")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    setting = blocks.Setting.from_environment()
    assert (setting.corner, setting.vdd, setting.temp) == ("slow", 1.71, 105.0)
    assert setting.netlists == [tmp_path / "cells.spice"]
    with pytest.raises(blocks.BenchError):
        setting.check()


# Both rates


def test_model_grid_steps_a_sixty_fourth_of_each_rate_ui():
    for rate, ui in ((rates.RATE_2G, 500e-12), (rates.RATE_3G, 1e-9 / 3)):
        freqs = blocks.model_freqs(rate)
        span = 1.0 / (freqs[1] - freqs[0])
        step = 1.0 / (2 * freqs[-1])
        report(f"{rate.name}: grid span {span * 1e9:.2f} ns in steps of {step * 1e12:.4f} ps")
        assert step == pytest.approx(ui / blocks.STEPS_PER_UI, rel=1e-9)
        assert span == pytest.approx(blocks.SPAN_UI * ui, rel=1e-9)
    assert np.array_equal(blocks.model_freqs(), blocks.model_freqs(rates.RATE_2G))


def test_run_names_keep_the_two_gigabit_folders():
    assert blocks.run_name("slots", rates.RATE_2G) == "slots"
    assert blocks.run_name("channel18", rates.RATE_3G) == "channel18_3g"


def test_slot_bits_fill_a_word_at_each_rate():
    for rate in (rates.RATE_2G, rates.RATE_3G):
        bits = blocks.slot_bits(rate)
        assert len(bits) == 2 * rate.word_bits
        assert bits[:4] == [1, 0, 1, 0] and bits[rate.word_bits:rate.word_bits + 4] == [0, 1, 0, 1]


def pwl_points(deck, node):
    """Level changes of the PWL source behind one input, as (start time, new level)"""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{node} {node}_source "))
    values = line[line.index("PWL(") + 4:-1].split()
    points = [(float(values[k][:-1]) * 1e-12, float(values[k + 1])) for k in range(0, len(values), 2)]
    return [(when, following) for (when, level), (_, following) in zip(points[1:], points[2:]) if following != level]


def test_slot_bench_at_three_gigabit(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.launch, "delays", lambda corner: {"fall": 1.2e-9, "rise": 0.9e-9})
    setting = blocks.Setting("tt", tmp_path, tmp_path / "header.spice", [], 1.8, 27.0)
    deck = blocks.slot_deck(setting, 7, 7, rates.RATE_3G)
    window = rates.RATE_3G.first_window()

    # Phases at 750 MHz, rate3g high from a buffer, and every one of the 24 inputs driven
    assert "PULSE(0 1.8 1303.3p 60p 60p 606.7p 1333.3p)" in deck
    assert "vrate rate3g_source 0 PWL(0.0p 1.8)" in deck
    assert "v(xwclkgen.xsync1.slave)=0" in deck
    assert "held" not in deck and "xstream d0 d1" in deck and " d23 sel0 " in deck

    # Groups 0 and 1 launch on wclk's falling edge, groups 2 to 5 on its rising edge
    for node, edge in (("d0", 1.2e-9 - 4e-9), ("d7", 1.2e-9 - 4e-9), ("d8", 0.9e-9), ("d23", 0.9e-9)):
        when = [moment for moment, _ in pwl_points(deck, node)]
        report(f"{node}: changes at {np.round(np.array(when) * 1e9, 4).tolist()} ns")
        assert when[-1] == pytest.approx(window + rates.WORD + edge, abs=0.1e-12)


def test_slot_bench_at_two_gigabit_holds_groups_four_and_five(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.launch, "delays", lambda corner: {"fall": 1.2e-9, "rise": 0.9e-9})
    setting = blocks.Setting("tt", tmp_path, tmp_path / "header.spice", [], 1.8, 27.0)
    deck = blocks.slot_deck(setting, 7, 7)
    assert "PULSE(0 1.8 1970.0p 60p 60p 940.0p 2000.0p)" in deck
    assert "vrate rate3g_source 0 PWL(0.0p 0)" in deck
    assert " d15 held held held held held held held held sel0 " in deck
    assert "vd16 " not in deck


def test_slot_errors_on_the_three_gigabit_grid():
    rate = rates.RATE_3G
    bits = blocks.slot_bits(rate)
    offsets = np.array([[0.0, 2e-12], [5e-12, -1e-12], [-3e-12, 0.0], [1e-12, -4e-12]])
    times, values = synthetic_stream(bits, offsets, ui=rate.ui)
    found = blocks.slot_errors(times + 7e-9, values, bits, ui=rate.ui).offsets
    report(f"3 Gb/s slot offsets found {np.round(found * 1e12, 2).tolist()} ps")
    assert np.allclose(found - found[0, 0], offsets - offsets[0, 0], atol=0.05e-12)

    # The 2 Gb/s grid fits the same crossings a sixth of a UI apart, transition after transition
    wrong = blocks.slot_errors(times + 7e-9, values, bits).offsets
    report(f"on the 2 Gb/s grid they spread {np.ptp(wrong) * 1e12:.0f} ps")
    assert np.ptp(wrong) > 100e-12
