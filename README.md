# Jurtex

Jurtex is an NRZ transmitter lane in SKY130 at 1.8 V for the host-facing side of a pluggable optical module's retimer. At 2 Gb/s the retimer core hands it a 16-bit word at 125 MHz, and at 3 Gb/s a 24-bit word on the same word clock. A parallel 8-tap FFE turns each word into sixteen or twenty-four 4-bit symbols, and four quarter-rate streams, one for each DAC bit, serialise them into a segmented source-series-terminated driver of 15 unit legs a side. The driver's impedance is trimmed by a 4-bit pull-up code and a 4-bit pull-down code. The logic, the word clock generator and the serialiser run at both rates, and at 3 Gb/s the lane trains its own taps: it sends PRBS7 with the FFE off, estimates the channel's pulse response from the far end, and writes the zero-forcing taps through its register port.

```
 sym[95:0] (logic, wclk 125 MHz)                       pu_code, pd_code ─► codereg (on wclk)
      │                                                                          │
      ▼  stream k = DAC bit k, k = 0..3                                          ▼
 mux24to4 ─► mux4 ◄─ pulsegen            predriver x 2^k ─► sst_leg x 2^k ─► txp, txn (200 fF pads)
   ▲   ▲       ▲                              ▲                                   │
   │   └── ckr0..ckr270 ◄── clkbuf ──► ckp0..ckp270                               ▼
   └─ sel0..sel5 ◄── wclkgen ──► wclk     ▲                         channel, 14 dB at 1 GHz
                       ▲                  │                         receiver, 50 Ω to CM, 200 fF
                    rate3g      ck0, ck90, ck180, ck270 (500 or 750 MHz bench phases)
```

Each stream takes bit k of every symbol of a word. wclkgen divides ck0 by four at 2 Gb/s and by six at 3 Gb/s, and its select windows sel0 to sel5 are one ck0 period each. The static AND-OR stage of mux24to4 picks one group of four symbols in each window, two ranks of flops retime them so that each holds still around its slot, and mux4 passes one of them in each slot (500 ps at 2 Gb/s, 333 ps at 3 Gb/s) that pulsegen marks out. At 2 Gb/s sel4 and sel5 stay low and groups 4 and 5 sit idle. Stream k drives a segment of 2^k unit legs on each side, so the four streams together make a 4-bit DAC.

## Two rates

The rate is the static input pin rate3g, which you set together with the phase source: low with 500 MHz phases for 2 Gb/s, high with 750 MHz phases for 3 Gb/s. wclkgen synchronises rate3g to ck0 inside itself and takes the new rate only at a word boundary, on the ck0 edge that opens sel0, so every word runs whole at one rate. It has no reset, so wclk runs from the first ck0 edges and never stops. Its three-flop Johnson counter returns to its sequence from either illegal state within one ck0 period. The logic reads rate3g on every wclk edge while its reset is held, and the register port reads it back at address 12.

To change the rate, assert rst_n, change rate3g and the phases in the order below, wait for the phases to settle and release rst_n.

1. To go up, raise rate3g first, and speed the phases to 750 MHz no sooner than 6 ck0 periods later.
2. To go down, slow the phases to 500 MHz first, and lower rate3g after the next ck0 edge.

wclkgen takes the new rate 2 to 5 ck0 edges after rate3g changes at 2 Gb/s and 2 to 7 at 3 Gb/s. Phases at 750 MHz while wclkgen still counts by four would run wclk at 187.5 MHz, for which the logic is not timed. The wclkgen bench changes the rate each way in every counter state and finds 5 ck0 periods the least wait going up at tt and at slow and cold, so the 6 above keep one period in hand. After the reset the word framing starts from group 0, the FFE's history is clear, and calibration locks again in about 3 µs.

| | 2 Gb/s | 3 Gb/s |
|---|---|---|
| rate3g | low | high |
| Word, symbols | 16 bits, 16 | 24 bits, 24 |
| Bench phases, slot | 500 MHz, 500 ps | 750 MHz, 333 ps |
| wclkgen, select windows | ÷4, sel0 to sel3 of 2 ns | ÷6, sel0 to sel5 of 1.333 ns |
| sym bits that move | sym[24k +: 16] of stream k | sym[24k +: 24] |

## Results

Every figure in the table below comes from the clean-clone CI of 4ed9a55, one `.ci/run` in a clean clone of that commit with an empty HOME, which ran `signoff run signoff/jurtex.toml` at eight jobs and ended SIGNOFF OPEN (see "Sign-off"). mux4 and pulsegen are drawn, and their extracted netlists (capacitance only) stand in all four streams of both lanes; every other block is a schematic with junction areas and estimated wire loads. The source column says whether a figure comes from the transistors (ngspice on those netlists), from the model (whose parameters come from block benches on the same netlists at the same corner), from the logic in Icarus, or from the logic's routed layout in the OpenROAD flow. Slow and cold is ss, 1.71 V and −20 °C with high passives. Only the two lanes, the serialiser and wclkgen run there, so the other rows have no figure in that column.

| Row | Figure | Source | Typical | Slow | Fast | Slow and cold | Limit |
|---|---|---|---|---|---|---|---|
| prbs, prbs_tt | Bit errors in 127 bits, 8-tap and FFE off | transistors, drawn mux4 and pulsegen | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 |
| prbs_bits | Bits compared in each mode | transistors, drawn mux4 and pulsegen | 127 | 127 | 127 | 127 | ≥ 127 |
| eye_height | Far-end eye height, 8-tap | transistors, drawn mux4 and pulsegen | 211.4 mVppd | 197.0 mVppd | 224.6 mVppd | 199.4 mVppd | ≥ 90 mVppd |
| eye_width | Far-end eye width, 8-tap | transistors, drawn mux4 and pulsegen | 0.68 UI | 0.68 UI | 0.69 UI | 0.68 UI | ≥ 0.55 UI |
| swing_ffe_off | Far-end swing, FFE off | transistors, drawn mux4 and pulsegen | 1.247 Vppd | 1.194 Vppd | 1.313 Vppd | 1.197 Vppd | ≥ 0.9 Vppd |
| pad_skew | txp against txn crossing at the pads, worst edge | transistors, drawn mux4 and pulsegen | 12.43 ps | 12.05 ps | 8.49 ps | 14.73 ps | ≤ 15 ps |
| energy | Energy per bit, 8-tap, with the replica's and comparator's share | transistors, drawn mux4 and pulsegen | 28.22 pJ/bit | 25.78 pJ/bit | 31.17 pJ/bit | 24.77 pJ/bit | ≤ 30 pJ/bit at typical |
| model_agreement | Eye height, model against transistors on the same bits | model and transistors | 1.33 % | 3.62 % | 0.74 % | 2.54 % | ≤ 20 % |
| impedance | Output resistance after calibration, both sides and directions, −20 °C and 105 °C | transistors | 48.87 to 51.40 Ω | 49.45 to 50.81 Ω | 48.97 to 50.29 Ω | | 45 to 55 Ω |
| impedance_mismatch | The same over 8 mismatch samples at each temperature | transistors | 48.86 to 51.41 Ω | | | | 45 to 55 Ω |
| inl | DAC level INL, 10 mismatch samples | transistors | | 0.0044 LSB | | | ≤ 0.5 LSB |
| inl_corners | DAC level INL, nominal devices | transistors | 0.0019 LSB | 0.0020 LSB | 0.0015 LSB | | ≤ 0.5 LSB |
| lock_time | Reset to locked codes | model | 3.11 µs | 3.16 µs | 3.16 µs | | ≤ 16 µs |
| ramp_impedance | Lowest and highest output resistance over the 1 ms ramp | model | 48.96 and 51.22 Ω | 49.11 and 51.00 Ω | 48.77 and 51.62 Ω | | 45 to 55 Ω |
| ramp_errors, ramp_bits | Bit errors in the bits of the ramp | model | 0 in 2,000,007 | 0 in 2,000,007 | 0 in 2,000,007 | | 0 in ≥ 2,000,000 |
| eye18 (stretch) | Far-end eye height over the 18 dB channel with the solver's taps | model | 198.56 mVppd | 180.93 mVppd | 213.29 mVppd | | ≥ 40 mVppd, gates nothing |
| prbs3g | Bit errors in 127 bits, 8-tap on trained taps | transistors, drawn mux4 and pulsegen | 0 | 0 | 0 | 2, not met | 0 |
| prbs3g_bits | Bits compared | transistors, drawn mux4 and pulsegen | 127 | 127 | 127 | 127 | ≥ 127 |
| eye3g_height | Far-end eye height, 8-tap on trained taps | transistors, drawn mux4 and pulsegen | 154.9 mVppd | 128.5 mVppd | 175.1 mVppd | −51.6 mVppd, eye closed, not met | ≥ 90 mVppd |
| eye3g_width | Far-end eye width, 8-tap on trained taps | transistors, drawn mux4 and pulsegen | 0.69 UI | 0.61 UI | 0.74 UI | 0.00 UI, not met | ≥ 0.55 UI |
| energy3g | Energy per bit, 8-tap, with the replica's and comparator's share | transistors, drawn mux4 and pulsegen | 22.21 pJ/bit | 20.39 pJ/bit | 24.23 pJ/bit | 19.39 pJ/bit | ≤ 25 pJ/bit at typical |
| model_agreement3g | Eye height, model against transistors on the same bits and trained taps | model and transistors | 1.79 % | 6.98 % | 4.27 % | no figure, eye closed, not met | ≤ 20 % |
| eye18_3g (stretch) | Far-end eye height at 3 Gb/s over the 18 dB channel with the solver's taps | model | 39.93 mVppd | 23.57 mVppd | 48.67 mVppd | | ≥ 40 mVppd, gates nothing |
| serialiser_failures | Wrong or missing bits in rank 1 and rank 2 of the four streams, both rates | transistors | 0 | 0 | 0 | 0 | 0 |
| serialiser_margin | Least setup or hold margin of rank 1 and rank 2, net of the flop's own requirement, both rates | transistors | 120.2 ps | 81.5 ps | 95.0 ps | 82.8 ps | ≥ 50 ps |
| wclkgen_failures | Wrong select windows and short wclk periods after illegal starts and rate changes, both rates | transistors | 0 | 0 | 0 | 0 | 0 |
| logic_bench, logic_cases | Failures in the cases of the logic bench, both rates | logic | 0 in 15 | | | | 0 in ≥ 7 |
| reset_unknowns | Output bits unknown after reset, at both rates | logic | 0 | | | | 0 |
| flow_setup | Worst setup slack after routing, slow and fast Liberty | routed logic | 0.4433 ns | | | | ≥ 0 ns |
| flow_setup_cold | Worst setup slack after routing, cold Liberty | routed logic | 0.2962 ns | | | | ≥ 0 ns |
| flow_hold | Worst hold slack after routing, slow, fast and cold Liberty | routed logic | 0.0775 ns | | | | ≥ 0 ns |
| flow_derate | Derate on cells and nets, early and late | routed logic | 5 % | | | | ≥ 5 % |
| flow_route | Routing violations | routed logic | 0 | | | | 0 |

The 3 Gb/s lane does not meet its rows at slow and cold: on taps trained there it sent 2 errors in 127 bits through a closed eye, so prbs3g, eye3g_height, eye3g_width and model_agreement3g stay in `signoff/pending`, and `doc/failures.rst` ("The 3 Gb/s lane closed at slow_cold") gives the cause. Its training estimate there left 33.3 mV rms unexplained, against 5.7 to 9.0 mV at the other three corners. On the schematic mux4 and pulsegen the same lane at slow and cold trained and carried its bits (a development run in that entry), so the loss is the drawn mux4's.

The lane bench first runs the model's block benches at its corner and lets the logic lock on the model. It then simulates the lane's data path on transistors (`spice/datapath.spice`: clkbuf, wclkgen, codereg, the four streams and the pads, at 2 Gb/s with rate3g low) with the codes that the logic found (7 and 7 at typical, 13 and 13 at slow, 2 and 1 at fast, 11 and 11 at slow and cold) and with the logic's own sym stream for PRBS7, in 8-tap and FFE-off modes, side by side where the machine's turns for lane-sized runs allow (see "Sign-off"). Each sym bit leaves as the logic launches it. A short clock-only run at the corner (clkbuf, wclkgen and the gates that load the clock trunks and wclk) gives wclk's own edges, and each bit leaves at its launch edge (falling for groups 0 and 1, rising for groups 2 and up) plus the routed logic's clock-to-output for the corner and that edge, from `model/jurtex/launch.csv` (see "Logic implementation"). A kit buffer (sky130_fd_sc_hd__buf_2) stands for the logic's output cell, and each source starts early by the buffer's delay into a serialiser input in its own direction, which the same run measures (134 ps rising and 161 ps falling at typical). The bench fails if its own run's wclk edges or its sym ports 0 and 8 stand more than 20 ps from that framing. Each mode sends 208 bits and compares the 127 bits after a 64-bit pre-roll at the far end of the 14 dB channel. Both codes move by one LSB at a word boundary during the 8-tap run. A run of 208 bits is far too short to show a low error rate, and ngspice's devices carry no noise in a transient, so the zero error counts say only that these 127 bits arrived intact.

The FFE-off eye over the unequalised 14 dB channel is small by nature. In the clean-clone CI of 4ed9a55 it was 45.2 mV by 0.21 UI at typical, 12.7 mV by 0.12 UI at slow, 73.0 mV by 0.26 UI at fast and 19.5 mV by 0.15 UI at slow and cold (the lane's progress lines, not a row). At slow it has little margin. The drawn mux4's s/sb crossing comes later after a long run of equal bits than after a short one, and that delay spread closed the slow FFE-off eye (3 errors in 127 bits) until mux4's preamplifier diode loads were widened from 3 to 4.5 µm and its reference resistor shortened from 11 to 8 µm; `doc/failures.rst` has the attempts.

The energy counts every block of the data path from its own supply, with the driver's current into the far-end terminations. The replica and the comparator sit idle while data flows, so `spice/lane.spice` holds them beside the data path but the lane's transient leaves them out: the bench runs them once on their own, measures their current in each calibration phase, their idle current and the comparator's energy a decision, and weights these by the logic's schedule, which adds 1.01 pJ/bit at typical. The row is judged at typical; at fast the lane takes 31.17 pJ/bit, above the typical limit. FFE off takes 22.6 pJ/bit at typical. The serialiser and word clock of the 24-bit word cost about 0.8 pJ/bit more than mux16to4 and the old wclkgen (28.22 pJ/bit here against 27.42 pJ/bit in a development run of the lane at tt on f764090, before the 24-bit word, with mux4 and pulsegen extracted). Each lane run prints its ngspice CPU time a simulated bit from the process's own accounting with its accepted and rejected time points. Every run takes about 40 accepted time points a bit at 2 Gb/s and 52 to 54 at 3 Gb/s. In the clean-clone CI of 4ed9a55, on the stock ngspice build beside the rest of the CI on 8 cores (one-minute load 6.7 on average and 16.5 at most), the 8-tap run took 1.88 CPU s a bit at typical (40.8 accepted and 3.4 rejected time points a bit), 2.13 at slow, 1.97 at fast and 2.01 at slow and cold, and the FFE-off run 1.77 to 2.07 s a bit, against a 1.5 s aim. The 3 Gb/s lane took 2.46 to 2.75 CPU s a bit over its training and 8-tap runs. The 2 Gb/s lane ran its modes side by side at typical, slow and fast, and in series at slow and cold, as the turns fell. Three step-control settings were tried and each moved a figure by more than 1 mV or 0.01 UI, so the deck keeps its 20 ps maximum step (see `doc/failures.rst`).

The model's eye on the same bits, symbols and codes is 1.33 % lower than the transistors' at typical, 3.62 % at slow, 0.74 % at fast and 2.54 % at slow and cold, and its width is 0.68, 0.65, 0.67 and 0.65 UI against the transistors' 0.68, 0.68, 0.69 and 0.68 UI (width errors 0.00, 4.41, 2.90 and 4.41 %), now that the model carries each stream's timing against run length. At 3 Gb/s the model's height is 1.79, 6.98 and 4.27 % from the transistors' at typical, slow and fast. At slow and cold the transistors' eye is closed, so the 3 Gb/s lane prints the model's eye (102.3 mV by 0.34 UI) but no error against it.

The ramp runs 1 ms from −20 °C and 1.71 V to 105 °C and 1.89 V at the corner's process, with the logic tracking on the model and the logic's own PRBS31 words through its 8-tap FFE, from Verilator. Its zero error count and its bit error rate estimate rest on the model's assumed noise and jitter, given under "Model", and on edges, slot timing and comparator offset held at the corner's values. The estimate says only that the eye is far wider than that noise and jitter can close.

The CI run's wall time and where it goes are given under "Sign-off".

![Far-end eyes at 2 Gb/s at the four corners](doc/eye_corners.png)

![Far-end eyes at 3 Gb/s at the four corners](doc/eye_corners_3g.png)

The eyes at both rates are drawn by `make datasheet-eyes RUN=... RUNNAME=...` and `make datasheet-eyes3g RUN=... RUNNAME=...` from the lanes' waveforms of the clean-clone CI of 4ed9a55 at typical, slow, fast and slow and cold (transistors, mux4 and pulsegen extracted). `make lane` runs the lane on the schematics at typical and draws its eye into `build/lane/`.

## Drawn blocks

mux4 and pulsegen are drawn in Magic, each by one short script that places the kit's devices with Magic's own generators and draws every wire and via itself: `layout/mux4.tcl` and `layout/pulsegen.tcl`, run by `make layout`. Each block ties its own wells and substrate inside, labels its ports on metal in the top cell, and is signed off alone by its own configuration, `signoff/mux4.toml` and `signoff/pulsegen.toml`: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its locked row at five corners on its extracted netlist (capacitance only). The same extracted netlists stand in all four streams of the lane. The wire loads between blocks in `spice/stream.spice` stay estimates, since the streams themselves are not drawn.

mux4 is the NAND-and-cascode multiplexer of the source paper ("Parallel Configurable FFE High-Speed SerDes Transmitter Design", section 2.3), with pulsegen's slot pulses in place of its two clocks. Each half (s and sb) has four units of a pulse, a data and a cascode NMOS into one summing node, loaded by a PMOS current source and a kit resistor. A unit starts on its own pulse's rising edge; a reset inverter from the next slot's pulse pulls its cascode gate low, so the hand-over happens on one edge. A preamplifier on the two summing nodes drives crosswise current mirrors and a pair of inverters with a latch between them, so s and sb switch together. Every bias comes from a reference resistor into a replica unit inside the cell. pulsegen makes each pulse from its own phase and a local inverter of the next phase, so one rising edge of one clock net ends a pulse and starts the next. Both blocks use regular-Vt NMOS throughout.

The table comes from `signoff run -j 1 signoff/mux4.toml` and `signoff run -j 1 signoff/pulsegen.toml` in the clean-clone CI of commit b5fc198 (DRC in both decks, LVS, and the rows at five corners on the extracted netlist). pulsegen ended SIGNOFF PASS. mux4 ended SIGNOFF OPEN: its skew row and the layout fault, which LVS caught, passed, and its spread row at 3 Gb/s is missed at every corner and listed in `signoff/pending`. The mux4 bench runs both rates, 500 MHz phases for skew and 750 MHz phases with runs of one to seven equal bits for spread; the pulsegen bench judges the overlap at both rates.

| Block | Drawn size | Area | Devices | Row | tt | slow | fast | slow and cold | fast and hot | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| mux4 | 84.69 × 60.14 µm | 5,093.6 µm² | 70 MOS, 5 res_high_po | skew at 2 Gb/s, s against sb at half supply, worst edge | 10.22 ps | 3.84 ps | 3.61 ps | 10.71 ps | 6.06 ps | ≤ 15 ps |
| mux4 | | | | spread at 3 Gb/s, latest less earliest s/sb crossing after its pulse | 29.29 ps | 50.55 ps | 19.52 ps | 75.06 ps | 36.98 ps | ≤ 15 ps, not met |
| pulsegen | 39.37 × 23.53 µm | 926.4 µm² | 32 MOS | overlap of each pulse with the next, both rates, least to greatest | 18.9 to 21.4 ps | 19.7 to 22.8 ps | 17.7 to 19.7 ps | 22.1 to 25.2 ps | 20.6 to 23.0 ps | 5 to 40 ps |

The mux4 bench also prints figures that no row judges. At 3 Gb/s its summing nodes alone spread 10.6, 25.5, 5.8, 31.0 and 8.4 ps at those five corners, so at the slow corners the units and summing nodes already miss the row before the restoring stage adds its memory of the last bit. At 2 Gb/s the spread is 17.7, 28.0, 9.6, 24.9 and 22.2 ps, and the skew at 3 Gb/s is 8.65 ps at typical. mux4 draws 1.21 mA at typical (0.98 at slow, 1.56 at fast) at 2 Gb/s, against the plan's 0.7 mA, and its 5 ps skew target is missed at typical. Slow and cold means ss, 1.71 V and −20 °C with high passives; fast and hot means ff, 1.71 V and 105 °C with low passives.

![mux4 layout](doc/mux4_layout.png)

![pulsegen layout](doc/pulsegen_layout.png)

The pictures are drawn by `make doc/mux4_layout.png doc/pulsegen_layout.png` with KLayout from the GDS that the scripts write.

## Word clock and serialiser

wclkgen is one three-flop Johnson counter on ck0 (A, B, C), with rate3g synchronised by two flops. The second of them takes the first only on the edge that leaves state 011 and opens sel0, and holds the word's rate on every other edge, because the decode of states 100 and 110 differs between the rates and a change inside a word would skip, repeat or empty a window. At 2 Gb/s the counter steps 001, 100, 110, 011 and at 3 Gb/s 001, 000, 100, 110, 111, 011, one state a select window; the illegal states 010 and 101 rejoin the sequence after one ck0 period at either rate. Each select line and wclk come from a flop of their own and one inverter, so every edge is one clock-to-q and one inverter after ck0 and no decode glitch reaches them. wclk is high for the first half of the word, sel0 and sel1 at 2 Gb/s and sel0 to sel2 at 3 Gb/s.

mux24to4 makes each stream's four serial bits from three AOI22 gates and a NAND3 a bit, samples them in rank 1 on ck180, and retimes bit i in rank 2 on ck(90i + 180). Each of its clocks passes a two-inverter buffer inside the block, which moves rank 1's edge later while rank 2 keeps its spacing. Both blocks place the flop cell dff, a transmission-gate master-slave flop drawn once; every schematic netlist holds its own subcircuit only, so the sign-off includes each leaf once.

The serialiser bench (`benches/serialiser.py`) runs the four streams on clkbuf's phases and wclkgen's select windows at both rates, with sym launched as the logic launches it (see "Results"), and times every capture of rank 1 and rank 2. Each margin is net of the flop's own setup or hold for that data polarity at the corner, which `benches/flop.py` finds by bisection with a fixed count of steps, with D from its real driver in mux24to4 and the clock through the block's own buffer. A sharp bench edge would understate the setup of a falling input, which needs the master input gate to pull the master node through its inverter's threshold before ckb falls. A negative setup or hold means that the flop still takes data that changes that long after the clock pin, or keeps data that changes that long before it. margin_ps is the least margin over every capture of both rates and must be at least 50 ps. The table comes from the clean-clone CI of 4ed9a55, on transistors with mux4 and pulsegen extracted and the other blocks as schematics, where the bench gave 0 failures at every corner.

| Figure | Rate | Typical | Slow | Fast | Slow and cold |
|---|---|---|---|---|---|
| Rank 1 setup, net | 2 Gb/s | 549.8 ps | 412.8 ps | 648.9 ps | 417.4 ps |
| Rank 1 setup, net | 3 Gb/s | 214.6 ps | 81.5 ps | 315.5 ps | 82.8 ps |
| Rank 1 hold, net | 2 Gb/s | 1,335.5 ps | 1,422.3 ps | 1,273.0 ps | 1,439.4 ps |
| Rank 1 hold, net | 3 Gb/s | 1,002.3 ps | 1,089.4 ps | 940.0 ps | 1,106.4 ps |
| Rank 2 setup, net | 2 Gb/s | 333.7 ps | 286.3 ps | 369.5 ps | 294.6 ps |
| Rank 2 setup, net | 3 Gb/s | 167.2 ps | 118.4 ps | 204.2 ps | 127.7 ps |
| Rank 2 hold, net | 2 Gb/s | 120.9 ps | 151.1 ps | 97.4 ps | 154.9 ps |
| Rank 2 hold, net | 3 Gb/s | 120.2 ps | 151.3 ps | 95.0 ps | 155.1 ps |
| Flop setup and hold, rank 1, rising d | both | −6.5 and 20.8 ps | −8.9 and 30.1 ps | −4.7 and 16.1 ps | 3.5 and 25.8 ps |
| Flop setup and hold, rank 1, falling d | both | 21.4 and −12.8 ps | 30.1 and −15.2 ps | 15.0 and −8.5 ps | 36.2 and −19.1 ps |
| Flop setup and hold, rank 2, rising d | both | −16.6 and 26.3 ps | −21.1 and 38.2 ps | −12.9 and 20.6 ps | −12.6 and 35.5 ps |
| Flop setup and hold, rank 2, falling d | both | 6.5 and −0.2 ps | 9.0 and 3.1 ps | 4.5 and 0.5 ps | 14.1 and 0.2 ps |
| Rank 1 samples after the window's ck0 edge | 2 Gb/s | 1225.6 ps | 1283.7 ps | 1181.8 ps | 1277.2 ps |
| A sym port settles by | 2 Gb/s | 1014.8 ps | 1000.7 ps | 1020.5 ps | 998.6 ps |
| Rank 1 samples after the window's ck0 edge | 3 Gb/s | 891.5 ps | 949.6 ps | 847.5 ps | 943.4 ps |
| A sym port settles by | 3 Gb/s | 681.4 ps | 666.7 ps | 683.8 ps | 668.1 ps |
| margin_ps | both | 120.24 ps | 81.50 ps | 95.03 ps | 82.80 ps |

The least margin is rank 1's setup of a falling input at 3 Gb/s at slow and at slow and cold, and rank 2's hold of bit 0 at typical and fast, which rank 2 latches on the same ck180 edge that changes rank 1's output, so that its hold is rank 1's clock-to-q alone. A sym port settles by the time given, after the ck0 edge that opens its group's window: rank 1's earliest sampling less the latest AND-OR path and rank 1's setup.

The wclkgen bench (`benches/wclkgen.py`) starts wclkgen from both illegal states at both rates and changes the rate each way in every counter state, with the phases switched as "Two rates" tells you. The first window after an illegal start is exempt and stated, since the select flops take it from the illegal state itself. In the clean-clone CI of 4ed9a55 it gave 0 failures at all four corners, and found 5 ck0 periods the least wait between rate3g rising and the faster phases at each. In `benches/wclkgen_tb.sp` the select edges come 286 to 308 ps after ck0 at typical and 364 to 391 ps at slow (a development run on 0b942db, schematics). wclkgen holds 354 transistors, mux24to4 328.

## Tap solver

`model/jurtex/solver.py` finds the eight taps c−1 to c6 by zero forcing from the model's pulse response at a corner: it samples the pulse once per UI at its peak, forces the equalised pulse to 1 at the main cursor and to 0 at the seven cursors around it, scales the taps to a sum of magnitudes of 1 and rounds them to the tap registers' steps of 1/512. The model bench prints its taps and the 18 dB eye (the stretch row above); over the 14 dB channel the solver's taps give 384.96 mV by 0.84 UI at typical on the model, against 213.82 mV with the specification's test taps (clean-clone CI of 48a1e1d). `make lane-solver` sends the solver's 14 dB taps once through the transistor lane at typical on the schematics, through the tap registers in Icarus: on a clean clone of b79f286 (the same circuits as 48a1e1d) it gave 0 errors in 127 bits, an eye of 384.6 mV by 0.870 UI and 25.94 pJ/bit. The datasheet has the taps at each corner.

## Tap training at 3 Gb/s

At 3 Gb/s the 14 dB channel loses about 19 dB at the 1.5 GHz Nyquist frequency, so the specification's test taps leave too little eye, and the lane trains its own. The 3 Gb/s lane bench (`benches/lane3g.py`) does what a link's receiver does through a back channel, with a bench receiver in the receiver's place. It first sends PRBS7 from the logic with the FFE off, 9 words of 24 bits: 4 words of pre-roll, 4 words whose samples the estimate needs, and a trailing word. It resamples the far end on a grid of 16 points a UI, and at each of the 16 sampling offsets it finds the delay and the pulse response cursors h−2 to h40, with a DC term, by least squares from the bits sent and the voltages received (`model/jurtex/estimate.py`). It keeps the offset whose main cursor is largest. The zero-forcing solver turns those cursors into eight taps, scaled to a sum of magnitudes of 1 and rounded to the registers' steps of 1/512, which the bench writes through the logic's register port in Icarus. The lane then sends PRBS7 in 8-tap mode on those taps, 11 words: 4 of pre-roll, 127 compared bits in 6 words, and a trailing word, with both codes moved by one LSB at a word boundary as at 2 Gb/s. The estimate does not need an open eye, so the closed FFE-off eye at 3 Gb/s is no obstacle.

The bench prints the trained taps, the estimate's main cursor and its rms residual, which is the part of the far end that a linear pulse response does not explain: mostly the driver's level-dependent edges and the streams' run-length timing.

In the clean-clone CI of 4ed9a55 at typical the estimate took 161 samples for its 44 unknowns at the fifth of 16 offsets, and found a main cursor of 263.1 mV with h−1 at 54.2 mV and h1 at 156.8 mV, leaving 7.09 mV rms unexplained. The trained taps were −59 +282 −151 +10 −7 +0 −2 −1 (/512), within 8 steps of every tap that the solver finds on the model's own 14 dB pulse at 3 Gb/s at typical in the same CI (−51 +282 −152 +15 −7 −2 −2 −1). On them the transistor lane sent 127 bits with no error through an eye of 154.9 mV by 0.69 UI at 22.21 pJ/bit, and the model on the same bits, symbols and codes gave 157.7 mV by 0.62 UI (1.79 % and 10.1 % apart). The training run took 570 CPU s for 216 bits and the 8-tap run 686 CPU s for 264 bits. At slow the estimate left 9.03 mV rms, the taps were −61 +281 −151 +7 −8 +1 −2 −1, and the lane gave 0 errors through 128.5 mV by 0.61 UI at 20.39 pJ/bit, the model 6.98 % from the transistors' height. At fast the estimate left 5.66 mV rms, the taps were −57 +282 −150 +12 −7 −1 −2 −1, and the lane gave 0 errors through 175.1 mV by 0.74 UI at 24.23 pJ/bit, the model 4.27 % from the transistors' height. At slow and cold the estimate left 33.27 mV rms, the taps were −64 +275 −142 +12 −13 +0 −3 +3, and the lane gave 2 errors in 127 bits through a closed eye (−51.6 mV by 0 UI) at 19.39 pJ/bit, where the model gave 102.3 mV by 0.34 UI on the same bits. The model's eye is narrower than the transistors' at 3 Gb/s by 7 to 11 % at typical, slow and fast.

## Logic implementation

`make flow` runs the kit's stock OpenROAD flow on sky130hd for `jurtex_logic` through `flow/run.sh`, with `flow/config.mk` and `flow/constraint.sdc`, and ends at detailed routing and its DRC (the flow's own LVS doesn't run as installed). It repairs and times three Liberty views: ss, 100 °C, 1.60 V (slow), ff, −40 °C, 1.95 V (fast), and ss, −40 °C, 1.60 V (cold). The kit has no ss view at 1.71 V or −20 °C. At 1.60 V the cold view is the slower of the two ss views, and both lie 0.11 V below your lowest supply, which is worth 25 to 35 % of cell delay, so together they bound the specified range from below. `benches/flow.py` is the sign-off's flow bench. It prints the worst setup and hold slack over the slow and fast views, the cold view's setup slack, the derate and the routing violations, and it reads the routed clock-to-output of sym at each view.

The SDC holds the word clock at 8 ns, the inputs 2 ns after its rising edge, and a 5 % derate on cells and nets, early and late. Each sym group has its own output delays, from the instant at which the serialiser's first rank samples it at each rate: group g is sampled 2g + 1 ns after its window opens at 2 Gb/s and 1.333g + 0.667 ns after at 3 Gb/s, the window of group 0 opening with wclk's rising edge. Setup takes the earlier instant of the two rates, less 0.4 ns for wclkgen's delay, and hold the later one.

The routed wires are extracted with the kit's own OpenRCX rule sets, the maximum set for the two ss views and the minimum set for the ff view. The stock flow's sky130hd platform carries one set only, close to the kit's nominal one, so placement, the clock tree and timing repair estimate wires at typical, and the spread between views appears only in the routed report. The 5 % derate on nets therefore stands for variation between nets on one die and for the gap between the repair's estimates and the extracted wires, not for the wire corners.

The 96 sym launch registers take wclk through a port of their own, wclk_sym, which the IP's top ties to wclkgen's wclk, so clock tree synthesis builds them a short tree of their own, and `flow/pins.tcl` puts sym and wclk_sym together in the middle of the core's right edge, the side that faces the serialiser. The SDC times wclk_sym as wclk's synchronous twin, with no exception on any register, and sym's output delays count from it. Without this the sixteen group-2 sym bits, which rank 1 samples at 3 Gb/s 3.333 ns after the rising edge that launches them, came out behind the logic's whole clock tree and missed setup at slow and cold (see `doc/failures.rst`). One site of padding beside each cell and `flow/routing.tcl`, which leaves global routing part of met1 and met2 so that signals climb to met3, cut detailed routing from 27 to about 15 minutes.

In the clean-clone CI of b5fc198 synthesis gave 18,469 cells, and `make flow-build` routed the logic in 33 minutes on six cores beside the rest of the CI, with no routing violation. Setup slack is 0.4433 ns at slow, 0.2962 ns at cold and 2.0280 ns at fast, and hold slack 0.3774, 0.2248 and 0.0775 ns. At cold wclk's tree takes 1.85 to 2.32 ns and wclk_sym's 0.63 to 0.71 ns; at fast 0.61 to 0.74 and 0.23 to 0.26 ns.

The sym clock-to-output from wclk_sym, clock tree included, is 1.68 to 2.23 ns at slow, 1.86 to 2.55 ns at cold and 0.61 to 0.79 ns at fast over both launch edges. `make launch-table FLOW_RESULTS=...` times the same routed design at tt, 25 °C, 1.80 V (0.91 to 1.19 ns) and at the slow and fast views and writes `model/jurtex/launch.csv`, from which both lane benches and the model's four-stream slot bench launch each sym bit: the latest figure for the typical and slow corners, the earliest for the fast one. The flow bench fails if that table and the fresh routed figures at the slow and fast views differ by more than 0.02 ns, so a table left behind by a change to the logic or the flow is caught. The committed table comes from a development run whose routed database is identical, byte for byte, to the CI's.

## Datasheet

`doc/datasheet.rst` is the user guide: block diagram, pins, operating conditions, register map, bring-up, and results at every corner and both temperature ends with their sources. Its results tables (`doc/results.rst`) and its eyes at both rates, training trace, bathtub and calibration-code plots are made by `make datasheet RUN=build/signoff/jurtex RUNNAME="..."` from a finished sign-off run's output; the committed results, the eyes at both rates, the training trace, the codes and the bathtub come from the clean-clone CI of 4ed9a55.

## Getting started

You need the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3.11 with NumPy, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Two commands do the rest on a fresh machine:

```
python3 -m pip install pytest matplotlib cocotb==2.1.0 && make test   # builds the netlists and the channel, then runs the tests
make lane                                              # the transistor lane on the schematics at the typical corner
```

`make layout` draws mux4 and pulsegen in Magic from their scripts in `layout/` (it is part of `make all`), `make rtl` lints the logic, `make logic` runs the logic bench, `make model` runs the model bench at one corner, `make blocks` runs every block testbench at the typical, slow and fast corners and fails on any failure it prints, `make crossings` runs them at the crossed corners of process, supply, temperature and passives, `make driver-codes` writes the driver code table, `make flow` runs the logic through the OpenROAD flow and times it (`make flow-build` builds it alone), `make launch-table FLOW_RESULTS=...` writes the lane's launch table from a routed run, `make lane3g` trains the 3 Gb/s lane on the schematics at typical and draws its eye into `build/lane3g/`, `make lane-solver` sends the solver's taps through the transistor lane at typical, `make datasheet RUN=... RUNNAME=...` writes the datasheet's results and plots from a sign-off run, and `make signoff` runs the sign-off. `.ci/run` installs the packages, builds from source, and runs the tests and `signoff run` on each configuration in `signoff/` side by side (see "Sign-off").

## Driver codes

Each side of the driver is 15 unit legs of 750 Ω. A unit leg's fixed finger carries 78 % of its conductance at the typical corner and one trim unit 3 %, and each finger is mostly res_high_po: in the sizing runs of the leg at every corner and temperature end, a switch held at most 8.8 % of its finger's resistance. No committed bench prints that share yet.

The table gives the codes that calibration locked on and the output resistance that they give, from the driver bench in the CI run of commit 71a2394 (transistors). The bench calibrates the transistor replica and comparator with the logic in co-simulation, from reset to lock, and then measures both sides of the driver, 15 legs a side, with each pad held at VDD/2. R_pu and R_pd are each the range over txp and txn.

| Corner, temperature | Pull-up code | Pull-down code | R_pu | R_pd |
|---|---|---|---|---|
| tt, 1.8 V, −20 °C | 7 | 7 | 49.24 Ω | 48.87 to 48.88 Ω |
| tt, 1.8 V, 27 °C | 7 | 7 | 50.22 to 50.24 Ω | 50.23 Ω |
| tt, 1.8 V, 105 °C | 8 | 8 | 50.80 to 50.83 Ω | 51.40 Ω |
| ss, 1.71 V, −20 °C | 11 | 11 | 49.90 to 49.92 Ω | 49.45 Ω |
| ss, 1.71 V, 105 °C (slow) | 13 | 13 | 50.29 Ω | 50.81 Ω |
| ff, 1.89 V, −20 °C (fast) | 2 | 2 | 49.76 to 49.78 Ω | 48.97 to 48.98 Ω |
| ff, 1.89 V, 105 °C | 4 | 4 | 49.41 Ω | 50.29 Ω |

`make driver-codes` gives the codes nearest 50 Ω from a DC sweep of 15 legs at each point (`benches/sst_leg_dc.sp`). The calibrated codes are within one LSB of them: the pull-up differs at 105 °C typical (8 against 9), and the pull-down at −20 °C typical, 105 °C typical, slow and fast. Codes 0 and 15 bracket 50 Ω everywhere.

## Calibration

The driver's impedance is calibrated against a 50 Ω resistor on the board, in the usual ZQ scheme. The replica holds three full copies of one driver side (15 unit legs each). Leg A pulls the zq pad up against the board resistor, and the StrongARM comparator compares zq with a mid-supply reference, so the pull-up code moves until leg A matches 50 Ω. Leg B, a pull-up at that code, then drives leg C, a pull-down, and the pull-down code moves until their midpoint crosses the reference. Both phases use the same comparator polarity, so the comparator's offset cancels in the pull-down to first order.

Each replica leg has an extra half trim unit, switched on for a comparison at code + ½, and half a trim unit split off its fixed finger, switched off for a comparison at code − ½. The bring-up search compares at code + ½ and so ends on the nearest code. A comparison below code 0 remains possible. The replica takes its own trial codes (rep_pu_code, rep_pd_code), so the applied codes never move while the replica is compared.

| Phase | What happens |
|---|---|
| Reset and settle | 1 µs (125 words) with the loop frozen |
| Pull-up search | binary, four bits, each a majority of four 64 ns decisions |
| Pull-down search | the same, leg B at the pull-up code |
| Locked | every 2,048 words (16.4 µs), four decisions at code − ½ and four at code + ½ for each phase. A code moves one LSB only when both majorities agree, and a pull-down update waits for a pending pull-up update. New codes wait in shadow registers and are applied on a wclk edge, one LSB per update. |

cal_error is set by a phase time-out, by a code at a rail while four more majorities push past it, or by four steps in one direction within 100 µs. On cal_error the loop freezes and the applied codes return to those from before the run of steps. The replica draws about 18 mA while it is on, which is 6.25 % of the time once locked, about 1.0 pJ/bit.

The logic bench (`make logic`, cocotb on Icarus) closes the loop around the replica model in `model/jurtex/zq.py` and runs twelve cases. Among them are bring-up to lock, a steady input that moves no code, a rail that stays locked, a lock at code 0 followed by upward drift, applied codes that stand still during comparisons, an open board resistor after lock, and a shorted one at bring-up.

## Model

The bit-by-bit model in `model/jurtex/` takes its parameters from block benches at the corner under test, on the same netlists that the sign-off simulates (`blocks.py`), at 2 or 3 Gb/s. These are the resistance of 15 legs and of the replica legs against code at both temperature ends and both supply ends, the driver edges at the pads, the timing of the four streams, the comparator offset, and the channel from an ngspice AC run of its netlist on a grid of the rate's UI. The far end (`farend.py`) turns symbols into DAC levels with those edges and stream timings, and passes them through the pads, the channel and the receiver. The calibration loop (`ramp.py`) runs the RTL in cocotb on Icarus, with the comparator's decisions from the model. The ramp's bits come from the logic itself: `make all` builds the logic with a small testbench (`tb/rampwords_tb.sv`) in Verilator, which writes the specification's test taps, 8-tap mode and PRBS31 through the register port and prints the sym port once a word. Each model bench runs it in its own folder for the 125,006 words that the ramp needs (about half a second), aligns the words to PRBS31 and compares every word with the Python FFE of those bits before it sends them (`rampwords.py`). A binary built from other sources than the checkout's is refused.

The stream timing comes from a PRBS7 run of all four streams side by side at the corner and rate (`slots.py`), each stream with its own share of the pads so that it sees the lane's pad time constant. Each stream's crossings are fitted against a UI grid common to all four as a term for each slot position and direction plus a term for the run of equal bits before the edge: one, two, three, four, and five or more, since PRBS7 holds one rising edge after six zeros and none after seven, and the term is flat from four on. The far end splits each symbol change into one share a stream, weighted by the stream's legs, and delays each share by its stream's term for the bits sent. At tt on the schematics the fit leaves about 1 ps rms at 2 Gb/s and 2.3 ps at 3 Gb/s, and shows stream 3, with eight legs, crossing about 34 ps after stream 0 (see `doc/failures.rst`). Both lane benches print the model's eye width and its error beside the height error.

The block benches of the lane, the 3 Gb/s lane and the model bench at one corner are mostly the same decks. A block deck is run once: its key is its text, the content of what it includes and the subcircuits it reaches, and a bench that finds the key run or running waits for it under a lock and copies its outputs from `build/decks/`.

ngspice's devices carry no noise in a transient, so random noise and jitter are assumptions: 2 mV rms of white Gaussian noise at the far-end sampler and 2 ps rms of Gaussian jitter on every edge, each independent from one to the next. Every figure that rests on them prints them. Over the 1 ms ramp the edges, slot timing and comparator offset stay at the corner's values, while the levels follow temperature, supply and codes.

## Crossed corners

Besides the three corners of the sign-off, you can run every block testbench at four crossings of the specification's ranges with `make crossings`: ss devices at 1.71 V and −20 °C with high passives (slow and cold), ff devices at 1.71 V and 105 °C with low passives (fast and hot at low supply), tt devices with high passives at 1.71 V and 105 °C, and ss devices with low passives at 1.71 V and 105 °C. The table gives each block's main figure there, from `make crossings` on commit 45cb8d3 (schematic). The crossings are not sign-off corners, because the locked corners stay as they are.

| Block | Figure | Slow and cold | Fast and hot | tt, high passives | ss, low passives | Result |
|---|---|---|---|---|---|---|
| clkbuf | slowest ckr edge | 99.7 ps | 82.4 ps | 87.9 ps | 96.3 ps | pass |
| wclkgen | sel3 fall delay | 376 ps | 292 ps | 331 ps | 377 ps | pass |
| codereg | pu3 settling | 1005 ps | 768 ps | 850 ps | 960 ps | pass |
| mux16to4 | rank 2 setup and q0 hold | 164 and 258 ps | 282 and 173 ps | 234 and 207 ps | 173 and 254 ps | pass |
| pulsegen | least overlap of adjacent pulses | 12.4 ps | 27.3 ps | 27.5 ps | 30.1 ps | pass |
| mux4 | s to sb skew, worst of streams 0 and 3 | 13.25 ps | 6.45 ps | 2.89 ps | 3.54 ps | pass |
| predriver | worst skew of the txp and txn paths over codes 0, 7 and 15 | 8.07 ps | 4.57 ps | 6.02 ps | 5.09 ps | misses its 8 ps target when slow and cold |
| sst_leg | nearest pull-up and pull-down codes | 11 and 11 | 4 and 4 | 13 and 14 | 4 and 4 | pass, codes 0 and 15 bracket 50 Ω |
| replica | leg A against 50 Ω at every code, half units, sense settling | | | | | pass at all four |
| comparator | offset, and delay at 2 mV | 1.40 mV, 2.43 ns | 1.11 mV, 1.50 ns | 0.99 mV, 1.82 ns | 1.25 mV, 2.27 ns | pass |

One miss remains. The predriver's design target of 8 ps between the txp and txn paths is missed by 0.07 ps when slow and cold, where the lane's own pad skew row allows 15 ps. `make crossings` therefore exits with an error. The mux4, pulsegen, wclkgen and mux16to4 lines of the table are the blocks before their redesign, and mux16to4 has since given way to mux24to4. The drawn blocks are judged at slow and cold and at fast and hot by their own sign-off (see "Drawn blocks"), and the new wclkgen was run once at slow and cold (see "Word clock and serialiser"). `make crossings` has not been run since.

## Register map

The logic's register port writes the register at reg_addr on a rising edge of wclk while reg_write is high, from the third rising edge after rst_n is released. reg_rdata is registered: it shows the register at reg_addr from the next rising edge of wclk.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 to 7 | Taps c−1, c0, c1 to c6 | [9:0], two's complement with nine fraction bits, read back sign-extended | −92, 312, −98, 2, −5, −2, −2, 0 (the specification's test taps) | read and write |
| 8 | FFE mode | [1:0]: 0 FFE off, 1 3-tap, 2 8-tap | 2 | read and write |
| 9 | Data source | [1:0]: 0 tx_data, 1 PRBS7, 2 PRBS31 | 0 | read and write |
| 10 | Calibration control | [0] cal_enable; [1] cal_restart, which restarts calibration once and reads 0 | cal_enable 1 | read and write |
| 11 | Calibration status | [3:0] applied pu_code, [7:4] applied pd_code, [8] locked, [9] cal_error | | read only |
| 12 | Rate | [0] rate3g, the pin as the logic took it at reset | | read only |
| 13 to 15 | none | | | read 0 |

A write of 3 to the mode or the data source is ignored. Bit 0 of tx_data is sent first, so symbol i of word n is formed from bits i − 6 to i + 1 of the serial stream, which reach into words n − 1 and n + 1. At 2 Gb/s tx_data[23:16] is ignored. A word taken from tx_data on a rising edge of wclk leaves on sym seven rising edges later at both rates, with groups 0 and 1 launched on the falling edge half a word before groups 2 and up. Stream k takes sym[24k +: 24], symbol 4g + j on input 4g + (j + 1) mod 4 of its group g, because the serialiser's second rank rotates each group by one. A PRBS starts from its all-ones seed on the word after it is selected.

`make synth-count` synthesises the logic with Yosys on sky130hd at the typical Liberty corner (synth -flatten, dfflibmap and abc, no placement) and printed 15,405 cells for jurtex_ffe alone and 17,359 for the whole of jurtex_logic on commit 92902de, with 24 sums and the pipeline stages that the cold Liberty view needs.

## Channel

The bench channel is the project's own model of a host-board line: two uncoupled 50 Ω striplines, 127 µm of 35 µm copper between planes 374 µm apart in a laminate of Dk 4.0 and Df 0.020 at 1 GHz, 1.859 m long for 14 dB and 2.390 m for 18 dB of differential loss at 1 GHz. At 1 GHz the 14 dB line loses 7.17 dB in the conductor and 6.83 dB in the dielectric, and its DC resistance is 7.21 Ω per line. Each line is a six-section fitted ladder plus a lossless delay line. These figures are printed by `python3 -m jurtex.channel summary` (with `PYTHONPATH=model`), which also gives the line's own estimate of the FFE-off swing at 1.71 V behind 55 Ω, 1.088 Vppd. Above about 2.5 GHz the fitted ladder loses less than the line, as the plot shows, where the pulse carries very little energy. No compliance with a standard is claimed.

![Channel loss](doc/channel_loss.png)

The plot is written by `python3 -m jurtex.channel plot doc/channel_loss.png` from ngspice AC runs of both netlists.

## Sign-off

`signoff run signoff/jurtex.toml` times the routed logic (routing it first where `build/flow/run` holds no build of the current sources), runs the 2 Gb/s lane and the 3 Gb/s lane at the four corners of the locked limits (typical, slow, fast, and slow and cold: ss, 1.71 V, −20 °C with high passives, where the data path is slowest), the model and the driver benches at the typical, slow and fast corners that their rows name (the driver bench also at −20 °C and 105 °C and with mismatch samples), the logic bench and the reset test, and the three planted faults, and holds each figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and that list is printed by CI. The limits come from the locked file `signoff/jurtex.limits.toml`, which is never edited. `signoff run signoff/mux4.toml` and `signoff run signoff/pulsegen.toml` sign off the two drawn blocks alone, each with DRC, LVS and its locked rows at five corners from its own locked limits file; the mux4 configuration also holds the layout fault, a missing via on the complement summing node that LVS must catch. `signoff/predriver.limits.toml` and `signoff/sst_leg.limits.toml` are locked too, and wait for the drawn predriver and leg.

`signoff/pending` is not empty, so no release can be cut from this state. It lists the 3 Gb/s lane's rows at slow and cold (prbs3g, eye3g_height, eye3g_width, and model_agreement3g, which has no figure where the eye is closed), mux4's spread row at 3 Gb/s and its failures row at slow and cold, the drawn predriver and leg with their configurations, the hot Liberty view that the flow's hold slack does not cover, the CI's wall time against its 60 minutes, and the lane's CPU time a simulated bit against its 1.5 s aim. In the clean-clone CI of 4ed9a55 the three sign-offs ended with these verdict lines, and `.ci/run` exited 0.

| Configuration | Verdict line |
|---|---|
| `signoff/jurtex.toml` | SIGNOFF OPEN jurtex (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals |
| `signoff/mux4.toml` | SIGNOFF OPEN mux4 (not signed off): 4 passed; open: spec; not applicable: lock, lef, rebuilt, goals |
| `signoff/pulsegen.toml` | SIGNOFF PASS pulsegen: 4 passed; not applicable: lock, lef, rebuilt, goals, faults |

In the lane's sign-off 30 of its 34 spec items passed, and its faults check passed 3 of 3. The four that did not pass are the 3 Gb/s rows at slow and cold. The lock check is not applicable inside a clean clone, which has no ../shared/lock beside it.

`.ci/run` builds every netlist and layout, then starts the routed logic's build (`make flow-build`, six threads) first, and beside it the lane's sign-off at one job a core, the tests at low priority, and after the tests the drawn blocks' sign-offs at one job each and low priority. The sign-off's flow bench waits for the build, which `flow/run.sh` holds under a lock, and times it; the build folder is started again whenever the RTL or any build file of `flow/` changes.

Memory is held by the benches themselves. A lane, slot or serialiser deck holds 2 to 2.9 GB in one stock-build ngspice process, so each such run waits for one of five turns on the machine (`model/jurtex/spice.py`, a lock file a turn under `/tmp/jurtex-large-runs`), whichever sign-off or copy starts it. A turn goes first to the 3 Gb/s lane's training and 8-tap runs, which make the longest chain, then to the 2 Gb/s lane's modes, and last to the slot and serialiser runs. The 2 Gb/s lane starts both modes and its slot run side by side, and prints whether its modes ran side by side or in series. Beside the five turns, the flow's build takes 2 to 3 GB, a driver run 1.5 GB, a flop deck 1.6 GB and a mux4 run 1.4 GB of a 24 GB machine. The planted replica fault is judged on the driver bench's impedance row, which calibrates on the transistor replica in under a minute a corner, and `.ci/run` prints its CPU minutes beside its wall time.

The clean-clone CI of 4ed9a55 took 4,323 s of wall time and 409 CPU minutes on 8 cores, by the lines that `ci.log` prints at its end, with a one-minute load of 6.7 on average and 16.5 at most, and the least available memory it logged was 6,620 MB. The table gives when each step ended, counted from the CI's start, which is the last write of `ci.log` less that wall time. A bench's end is the last write of its `command.log` in `build/signoff/jurtex/spec/`, and a job's end that of its log in `build/`.

| Step | Ended |
|---|---|
| Packages, build and tests (`make test`) | 158 s |
| Routed logic's build (`make flow-build`) | 932 s |
| 3 Gb/s lanes, slow, slow and cold, typical and fast | 1,564, 1,870, 2,396 and 2,995 s |
| 2 Gb/s lanes, slow, typical, slow and cold and fast | 2,418, 3,057, 3,165 and 3,399 s |
| Serialiser bench at the four corners | 2,677 to 3,226 s |
| wclkgen bench at the four corners | 2,926 to 3,257 s |
| Driver bench, 35 runs | 3,391 s |
| Reset test, flow bench and logic bench | 3,377 to 3,422 s |
| Model bench at slow, typical and fast | 3,752, 3,755 and 4,091 s |
| Three planted faults | 4,322 s |

The eight lane chains start together and take the five lane-sized turns for about 57 minutes, the 3 Gb/s lanes first. The model benches start only when a job is free, and their four-stream slot runs wait behind the lanes' runs for a turn, so they end 11 minutes after the last lane, and the planted faults take the last 4 minutes.

## Layout of the repository

| Folder | Holds |
|---|---|
| `rtl/` | the logic in SystemVerilog, one module a file |
| `tb/` | the logic's testbenches and cocotb cases |
| `xschem/` | leaf cells as xschem schematics, one block a file |
| `layout/` | Magic scripts that draw mux4 and pulsegen, and the script that draws their pictures |
| `spice/` | the stream, the data path and the lane, hand-written SPICE around the leaf cells |
| `benches/` | block testbenches (plain ngspice decks) and the command benches of the sign-off: lane, lane3g, model, driver, logic, reset and flow |
| `model/jurtex/` | the Python package: PRBS, the FFE reference, the channel, the two rates, the model and its block benches, the four streams' timing, the replica model, the tap solver, the pulse estimate, raw-file reading, the measurements and the datasheet's tables and plots |
| `flow/` | the logic's OpenROAD flow: its configuration, constraints, pin and routing-layer scripts, run script, timing report and view script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plots |
