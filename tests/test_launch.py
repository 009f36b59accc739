"""Launch table tests"""

import numpy as np
import pytest

from jurtex import blocks, framing, launch, rates, slots

TABLE = """# Clock-to-output of sym from the routed logic, generated: do not edit by hand
# Command, from the repository's root: PYTHONPATH=model python3 -m jurtex.launch /runs/a/results
corner,view,edge,clock,earliest_ns,latest_ns
tt,tt_025C_1v80,fall,wclk_sym,1.4000,1.9000
tt,tt_025C_1v80,rise,wclk_sym,1.3000,1.8000
slow,ss_100C_1v60,fall,wclk_sym,2.6000,3.4000
slow,ss_100C_1v60,rise,wclk_sym,2.4000,3.3000
fast,ff_n40C_1v95,fall,wclk_sym,0.9700,1.2600
fast,ff_n40C_1v95,rise,wclk_sym,0.9000,1.2100
slow_cold,ss_n40C_1v60,fall,wclk_sym,2.8000,3.9000
slow_cold,ss_n40C_1v60,rise,wclk_sym,2.8000,3.8500
"""

VIEWS_OUTPUT = """OpenROAD 26Q2
views: ss_100C_1v60 setup -0.2312 ns hold 0.3449 ns
views: ss_100C_1v60 sym fall edge of wclk_sym earliest 2.6518 ns latest 3.4578 ns over 32 bits
views: ss_100C_1v60 sym rise edge of wclk_sym earliest 2.4557 ns latest 3.3539 ns over 64 bits
"""

FIGURES = {("slow", "fall"): (2.6, 3.4), ("slow", "rise"): (2.4, 3.3),
           ("fast", "fall"): (0.97, 1.26), ("fast", "rise"): (0.9, 1.21),
           ("cold", "fall"): (2.8, 3.9), ("cold", "rise"): (2.8, 3.85)}


def write(tmp_path, text):
    path = tmp_path / "launch.csv"
    path.write_text(text)
    return path


# Reading the table
def test_table_known_answer():
    table = launch.parse_table(TABLE)
    assert table[("slow", "fall")] == (2.6, 3.4)
    assert table[("fast", "rise")] == (0.9, 1.21)
    assert table[("slow_cold", "rise")] == (2.8, 3.85)
    assert len(table) == 8


def test_delays_take_latest_at_tt_and_slow_and_earliest_at_fast(tmp_path):
    path = write(tmp_path, TABLE)
    assert launch.delays("tt", path) == pytest.approx({"fall": 1.9e-9, "rise": 1.8e-9}, abs=1e-15)
    assert launch.delays("slow", path) == pytest.approx({"fall": 3.4e-9, "rise": 3.3e-9}, abs=1e-15)
    assert launch.delays("slow_cold", path) == pytest.approx({"fall": 3.9e-9, "rise": 3.85e-9}, abs=1e-15)
    assert launch.delays("fast", path) == pytest.approx({"fall": 0.97e-9, "rise": 0.9e-9}, abs=1e-15)


def test_delays_follow_each_edge_in_both_orders(tmp_path):
    swapped = TABLE.replace("slow,ss_100C_1v60,fall,wclk_sym,2.6000,3.4000", "slow,ss_100C_1v60,fall,wclk_sym,2.4000,3.3000")
    swapped = swapped.replace("slow,ss_100C_1v60,rise,wclk_sym,2.4000,3.3000", "slow,ss_100C_1v60,rise,wclk_sym,2.6000,3.4000")
    swapped = swapped.replace("fast,ff_n40C_1v95,fall,wclk_sym,0.9700,1.2600", "fast,ff_n40C_1v95,fall,wclk_sym,0.9000,1.2100")
    swapped = swapped.replace("fast,ff_n40C_1v95,rise,wclk_sym,0.9000,1.2100", "fast,ff_n40C_1v95,rise,wclk_sym,0.9700,1.2600")
    path = write(tmp_path, swapped)
    assert launch.delays("slow", path) == pytest.approx({"fall": 3.3e-9, "rise": 3.4e-9}, abs=1e-15)
    assert launch.delays("fast", path) == pytest.approx({"fall": 0.9e-9, "rise": 0.97e-9}, abs=1e-15)


def test_missing_table(tmp_path):
    with pytest.raises(launch.LaunchError):
        launch.delays("slow", tmp_path / "launch.csv")


def test_missing_corner(tmp_path):
    without = "".join(line + "\n" for line in TABLE.splitlines() if not line.startswith("slow_cold,"))
    with pytest.raises(launch.LaunchError, match="no slow_cold"):
        launch.delays("slow_cold", write(tmp_path, without))
    with pytest.raises(launch.LaunchError):
        launch.delays("fast_hot", write(tmp_path, TABLE))


@pytest.mark.parametrize("row", [
    "slow,ss_100C_1v60,fall,wclk_sym,2.6000,3.4000",
    "fast,ff_n40C_1v95,rise,wclk_sym,0.9000,1.2100",
    "tt,tt_025C_1v80,fall,wclk_sym,1.4000,1.9000",
])
def test_missing_row(tmp_path, row):
    with pytest.raises(launch.LaunchError):
        launch.read(write(tmp_path, TABLE.replace(row + "\n", "")))


@pytest.mark.parametrize("old, new", [
    ("3.4000", "3.4OOO"),
    ("3.4000", "nan"),
    ("2.6000,3.4000", "3.4000,2.6000"),
    ("2.6000,3.4000", "0.0000,3.4000"),
    ("2.6000,3.4000", "2.6000,3.4000,1"),
    ("slow,ss_100C_1v60,fall", "slow,ss_n40C_1v60,fall"),
    ("slow,ss_100C_1v60,fall", "slow,ss_100C_1v60,falling"),
    ("corner,view,edge,clock,earliest_ns,latest_ns", "corner,view,edge,earliest_ns,latest_ns"),
    ("tt,tt_025C_1v80,rise,wclk_sym,1.3000,1.8000", "tt,tt_025C_1v80,fall,wclk_sym,1.3000,1.8000"),
])
def test_garbled_table(tmp_path, old, new):
    with pytest.raises(launch.LaunchError):
        launch.read(write(tmp_path, TABLE.replace(old, new, 1)))


# Checking against a fresh timing report
def test_check_passes_within_tolerance(tmp_path):
    figures = dict(FIGURES)
    figures[("slow", "fall")] = (2.615, 3.385)
    figures[("fast", "rise")] = (0.885, 1.225)
    launch.check(figures, write(tmp_path, TABLE))


@pytest.mark.parametrize("key, value", [
    (("slow", "fall"), (2.6, 3.43)),
    (("slow", "fall"), (2.6, 3.37)),
    (("slow", "rise"), (2.43, 3.3)),
    (("fast", "fall"), (0.94, 1.26)),
    (("fast", "rise"), (0.9, 1.24)),
    (("fast", "rise"), (0.9, float("nan"))),
])
def test_check_fails_beyond_tolerance(tmp_path, key, value):
    figures = dict(FIGURES)
    figures[key] = value
    with pytest.raises(launch.LaunchError, match="jurtex.launch"):
        launch.check(figures, write(tmp_path, TABLE))


def test_check_fails_on_a_swapped_edge(tmp_path):
    figures = dict(FIGURES)
    figures[("slow", "fall")], figures[("slow", "rise")] = FIGURES[("slow", "rise")], FIGURES[("slow", "fall")]
    with pytest.raises(launch.LaunchError):
        launch.check(figures, write(tmp_path, TABLE))


@pytest.mark.parametrize("key", [("slow", "fall"), ("fast", "rise")])
def test_check_fails_on_a_missing_figure(tmp_path, key):
    figures = dict(FIGURES)
    del figures[key]
    with pytest.raises(launch.LaunchError):
        launch.check(figures, write(tmp_path, TABLE))


def test_check_fails_on_a_garbled_figure(tmp_path):
    figures = dict(FIGURES)
    figures[("fast", "rise")] = (0.9,)
    with pytest.raises(launch.LaunchError):
        launch.check(figures, write(tmp_path, TABLE))


def test_check_fails_without_a_table(tmp_path):
    with pytest.raises(launch.LaunchError):
        launch.check(FIGURES, tmp_path / "launch.csv")


# Parsing views.tcl
def test_views_known_answer():
    clock, found = launch.parse_views(VIEWS_OUTPUT, "ss_100C_1v60")
    assert clock == "wclk_sym"
    assert found == {"fall": (2.6518, 3.4578), "rise": (2.4557, 3.3539)}


@pytest.mark.parametrize("old, new", [
    ("views: ss_100C_1v60 sym rise edge of wclk_sym earliest 2.4557 ns latest 3.3539 ns over 64 bits\n", ""),
    ("latest 3.4578 ns", "latest 3.45x8 ns"),
    ("earliest 2.6518 ns latest 3.4578", "earliest 3.4578 ns latest 2.6518"),
    ("over 64 bits", "over 0 bits"),
    ("of wclk_sym earliest 2.4557", "of wclk earliest 2.4557"),
    ("sym rise edge", "sym fall edge"),
    ("views: ss_100C_1v60 sym fall", "views: ff_n40C_1v95 sym fall"),
    ("setup -0.2312 ns hold 0.3449 ns", "setup -0.2312 ns"),
])
def test_views_garbled(old, new):
    with pytest.raises(launch.LaunchError):
        launch.parse_views(VIEWS_OUTPUT.replace(old, new), "ss_100C_1v60")


def test_written_table_reads_back(tmp_path):
    clock, found = launch.parse_views(VIEWS_OUTPUT, "ss_100C_1v60")
    rows = {corner: (clock, found) for corner in launch.VIEWS}
    text = launch.table_text(rows, tmp_path, "2026-12-21 09:00 UTC, sha256 0")
    assert text.startswith("# Clock-to-output of sym from the routed logic, generated")
    assert f"jurtex.launch {tmp_path}" in text
    assert launch.parse_table(text)[("fast", "fall")] == (2.6518, 3.4578)


def test_written_table_names_its_sources(tmp_path):
    clock, found = launch.parse_views(VIEWS_OUTPUT, "ss_100C_1v60")
    rows = {corner: (clock, found) for corner in launch.VIEWS}
    text = launch.table_text(rows, tmp_path, "2026-12-21 09:00 UTC, sha256 0", "the flow of commit 0123abc")
    assert "# Sources: the flow of commit 0123abc\n" in text
    assert '--note "the flow of commit 0123abc"' in text
    path = write(tmp_path, text)
    assert launch.origin(path) == str(tmp_path)
    assert launch.delays("slow", path) == pytest.approx({"fall": 3.4578e-9, "rise": 3.3539e-9}, abs=1e-15)


def test_committed_table_reads():
    table = launch.read()
    assert set(table) == {(corner, edge) for corner in launch.VIEWS for edge in launch.EDGES}


# The model's stream bench
def pwl_changes(deck, node):
    """Start times in s of each level change of the PWL source behind one data input, and whether it rises"""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{node} {node}_source "))
    values = line[line.index("PWL(") + 4:-1].split()
    points = [(float(values[k][:-1]) * 1e-12, float(values[k + 1])) for k in range(0, len(values), 2)]
    return [(when, following > level) for (when, level), (_, following) in zip(points[1:], points[2:])
            if following != level]


def framing_of(rate, rise_latency, fall_latency, words=12):
    windows = rate.first_window() + 8e-9 * np.arange(-1, words)
    return framing.Framing(rate, windows + rise_latency, windows - 4e-9 + fall_latency,
                           {"rise": 130e-12, "fall": 160e-12})


def codereg_netlist(folder):
    """A code register of one flop's clock gate, the wclk load that the slot deck copies"""
    path = folder / "codereg.spice"
    path.write_text(".subckt codereg wclk pu_in0 vdd vss\n"
                    "XM1 q wclk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
                    "XM2 q wclk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15\n.ends\n")
    return path


@pytest.mark.parametrize("rate", [rates.RATE_2G, rates.RATE_3G])
@pytest.mark.parametrize("fall, rise", [(3.4e-9, 3.3e-9), (0.9e-9, 1.26e-9)])
def test_slot_bench_launches_at_the_table(monkeypatch, tmp_path, fall, rise, rate):
    monkeypatch.setattr(slots.launch, "delays", lambda corner: {"fall": fall, "rise": rise})
    setting = blocks.Setting("slow", tmp_path, tmp_path / "header.spice", [codereg_netlist(tmp_path)], 1.71, 105.0)
    found = framing_of(rate, 0.53e-9, 0.51e-9)
    deck = slots.slot_deck(setting, rate, 7, 7, slots.stream_bits(rate), found)
    window = rate.first_window()

    # Groups 0 and 1 leave on wclk's fall half a word before their window, the rest on its rise,
    # each source early by the buffer's delay in its own direction
    counted = 0
    for stream in range(4):
        for index, late in ((0, -4e-9 + 0.51e-9 + fall), (7, -4e-9 + 0.51e-9 + fall), (8, 0.53e-9 + rise),
                            (rate.word_bits - 1, 0.53e-9 + rise)):
            for when, rising in pwl_changes(deck, f"d{stream}_{index}"):
                port = when + (130e-12 if rising else 160e-12)
                words = (port - window - late) / 8e-9
                assert words == pytest.approx(round(words), abs=1e-4)
                counted += 1
    assert counted > 16


def test_slot_bench_fails_without_its_corner(tmp_path):
    setting = blocks.Setting("fast_hot", tmp_path, tmp_path / "header.spice", [codereg_netlist(tmp_path)], 1.71, 105.0)
    with pytest.raises(slots.SlotError):
        slots.slot_deck(setting, rates.RATE_2G, 7, 7, slots.stream_bits(rates.RATE_2G),
                        framing_of(rates.RATE_2G, 0.42e-9, 0.41e-9))


def test_slot_bench_loads_wclk_as_the_lane(tmp_path):
    setting = blocks.Setting("slow", tmp_path, tmp_path / "header.spice", [codereg_netlist(tmp_path)], 1.71, 105.0)
    deck = slots.slot_deck(setting, rates.RATE_2G, 7, 7, slots.stream_bits(rates.RATE_2G),
                           framing_of(rates.RATE_2G, 0.42e-9, 0.41e-9))
    assert "xcodereg wclk vdd 0 codereg_gates" in deck
    assert "cwire_wclk wclk 0 26f" in deck
    assert "cwclk_logic wclk 0 40f" in deck
    assert "XM1 vss wclk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15" in deck


def test_slot_bench_needs_the_code_register(tmp_path):
    setting = blocks.Setting("slow", tmp_path, tmp_path / "header.spice", [], 1.71, 105.0)
    with pytest.raises(slots.SlotError, match="codereg"):
        slots.slot_deck(setting, rates.RATE_2G, 7, 7, slots.stream_bits(rates.RATE_2G),
                        framing_of(rates.RATE_2G, 0.42e-9, 0.41e-9))
