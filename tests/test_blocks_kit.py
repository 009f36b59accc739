"""Kit path and corner header of block bench runs"""

import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("blocks", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)

KIT_DECK = """* kit buffer
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vin a 0 {vdd}
xbuffer a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
vdd vdd 0 {vdd}
.control
op
let failures = 0
echo "failures = $&failures"
.endc
.end
"""


def test_signoff_deck_gets_the_corner_after_its_title():
    print("adding the corner header to a sign-off deck")
    text = blocks.with_corner("* mux4 skew bench\n\n.include build/xschem/mux4.spice\n.end\n")
    assert text.splitlines()[:3] == ["* mux4 skew bench", ".include corner.spice", ""]


def test_block_deck_keeps_its_own_corner():
    print("leaving a block deck that includes its corner")
    text = "* clock buffer bench\n\n.include corner.spice\n.end\n"
    assert blocks.with_corner(text) == text


def test_missing_kit_root_stops_the_runs(tmp_path, monkeypatch, capsys):
    print("running blocks with no PDK_ROOT")
    deck = tmp_path / "kit_tb.sp"
    deck.write_text(KIT_DECK)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert blocks.main(["--folder", str(tmp_path), "--points", "tt", "--", str(deck)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


def test_wrong_kit_root_stops_the_runs(tmp_path, monkeypatch, capsys):
    print("running blocks with PDK_ROOT at a folder without the kit")
    deck = tmp_path / "kit_tb.sp"
    deck.write_text(KIT_DECK)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert blocks.main(["--folder", str(tmp_path), "--points", "tt", "--", str(deck)]) == 1
    assert "holds no sky130A" in capsys.readouterr().out


def test_deck_without_kit_root_fails_in_ngspice(tmp_path, monkeypatch):
    print("running a deck by hand with no PDK_ROOT")
    header = blocks.spice.header("tt")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = tmp_path / "kit_tb.sp"
    deck.write_text(KIT_DECK)
    count, reason, _, _ = blocks.run("tt", header, deck, tmp_path)
    assert count is None and reason


def test_deck_finds_the_kit_through_its_root(tmp_path):
    print("running a deck with the kit through PDK_ROOT")
    assert os.environ.get("PDK_ROOT"), "the tests need PDK_ROOT"
    deck = tmp_path / "kit_tb.sp"
    deck.write_text(KIT_DECK)
    count, reason, _, log = blocks.run("tt", blocks.spice.header("tt"), deck, tmp_path)
    assert (count, reason) == (0, None), log.read_text()[-2000:]


def test_no_deck_names_the_kit_by_a_fixed_path():
    print("reading every deck's includes")
    fixed = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for number, line in enumerate(deck.read_text().splitlines(), 1):
            if line.lower().startswith((".include", ".lib")) and "sky130A" in line \
                    and "$PDK_ROOT/" not in line:
                fixed.append(f"{deck.name}:{number}")
    assert not fixed, f"decks that name the kit by a fixed path: {fixed}"
