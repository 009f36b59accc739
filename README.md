# Jurtex

Jurtex is a 2 Gb/s NRZ transmitter lane in SKY130 at 1.8 V for the host-facing side of a pluggable optical module's retimer. The retimer core hands it a 16-bit word at 125 MHz. A parallel 8-tap FFE turns each word into sixteen 4-bit symbols, and four quarter-rate streams, one for each DAC bit, serialise them into a segmented source-series-terminated driver of 15 unit legs a side. The driver's impedance is trimmed by a 4-bit pull-up code and a 4-bit pull-down code.

```
 sym[63:0] (logic, wclk 125 MHz)                       pu_code, pd_code ─► codereg (on wclk)
      │                                                                          │
      ▼  stream k = DAC bit k, k = 0..3                                          ▼
 mux16to4 ─► mux4 ◄─ pulsegen            predriver x 2^k ─► sst_leg x 2^k ─► txp, txn (200 fF pads)
   ▲   ▲       ▲                              ▲                                   │
   │   └── ckr0..ckr270 ◄── clkbuf ──► ckp0..ckp270                               ▼
   └─ sel0..sel3 ◄── wclkgen ──► wclk     ▲                         channel, 14 dB at 1 GHz
                                          │                         receiver, 50 Ω to CM, 200 fF
                    ck0, ck90, ck180, ck270 (500 MHz bench phases)
```

Each stream takes bit k of the sixteen symbols of a word. The static AND-OR stage of mux16to4 picks one group of four in each 2 ns window of wclkgen's Johnson counter, two ranks of flops retime them so that each holds still around its slot, and mux4 passes one of them in each 500 ps slot that pulsegen marks out. Stream k drives a segment of 2^k unit legs on each side, so the four streams together make a 4-bit DAC.

## Results

Every figure comes from a transistor-level simulation of the schematics, with junction areas and estimated wire loads. No block is drawn yet, so nothing here is extracted.

| Figure | Value | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| Bit errors, PRBS7, FFE off and 8-tap | | 0 | typical | schematic | |
| Bits compared in each mode | | ≥ 127 | typical | schematic | |
| Far-end eye height, 8-tap | | ≥ 90 mVppd | typical | schematic | |
| Far-end eye width, 8-tap | | ≥ 0.55 UI | typical | schematic | |
| Far-end swing, FFE off | | ≥ 0.9 Vppd | typical | schematic | |
| Energy per bit, 8-tap | | ≤ 30 pJ/bit | typical | schematic | |
| CPU time per simulated bit | | | typical | schematic | |

![Far-end eye at the typical corner](doc/eye_tt.png)

## Getting started

You need the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, GNU make, Python 3.11 with NumPy, and `signoff`, the project's sign-off tool. Two commands do the rest on a fresh machine:

```
make test            # installs nothing; builds the netlists and channel, then runs the tests
make lane            # runs the transistor lane at the typical corner and writes doc/eye_tt.png
```

`python3 -m pip install pytest matplotlib` brings the two Python packages that the tests and plots import. `.ci/run` does that and then everything above, followed by `signoff run signoff/jurtex.toml`.

## Sign-off

`signoff run signoff/jurtex.toml` runs the lane bench at the typical, slow and fast corners of the specification and holds each figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and that list is printed by CI. The limits come from the locked file `signoff/jurtex.limits.toml`, which is never edited.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells as xschem schematics, one block a file |
| `spice/` | the stream and the lane, hand-written SPICE around the leaf cells |
| `benches/` | block testbenches (plain ngspice decks) and the lane bench |
| `model/jurtex/` | the Python package: PRBS, the FFE reference, the channel, raw-file reading and the lane's measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes in `tests/cases/` |
| `doc/` | design review, design failures, plots |
