"""Model block bench tests"""

import numpy as np
import pytest

from jurtex import blocks, rates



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
    assert blocks.run_name("edges", rates.RATE_2G) == "edges"
    assert blocks.run_name("channel18", rates.RATE_3G) == "channel18_3g"
