Jurtex transmitter lane
=======================

Jurtex is an NRZ transmitter lane in SKY130 at 1.8 V for the host-facing side of a pluggable optical module's retimer. It runs at 2 Gb/s or at 3 Gb/s, as you select on its rate3g pin. You hand it a word on each rising edge of its 125 MHz word clock, 16 bits at 2 Gb/s and 24 bits at 3 Gb/s. A parallel 8-tap FFE turns each word into sixteen or twenty-four 4-bit symbols, and four quarter-rate streams, one for each DAC bit, serialise them into a segmented source-series-terminated driver of 15 unit legs a side. The driver's impedance is calibrated against a 50 Ω resistor on your board and held there in the background while data flows.

At 3 Gb/s the lane's taps are trained on your channel: the lane sends PRBS7 with the FFE off, your receiver (a bench receiver in the results below) estimates the channel's pulse response, and the zero-forcing taps go back through the register port. Results are given at both rates.

The slice has two parts: the logic (synthesisable SystemVerilog, ``jurtex_logic``) and the analog lane (``lane`` in SPICE). mux4 and pulsegen are drawn in Magic. Every other analog block is a schematic.

Block diagram
-------------

::

   tx_data[23:0] ──► jurtex_logic, on wclk (125 MHz)
   rate3g ─────────►   PRBS7, PRBS31 ─► FFE, twenty-four 8-tap sums ─► sym[95:0]
   register port ──►   sequencer and impedance calibration ─────────► pu_code, pd_code
                       replica codes and enables, comparator strobe ► rep_*, cmp_clk
                   ◄── cmp_out

   ck0, ck90, ck180, ck270 (500 or 750 MHz) ─► clkbuf ─► wclkgen ─► wclk, sel0 to sel5
                                                 │          ▲
                                                 │        rate3g
                                                 └─► buffered phases to the four streams

   stream k = 0..3 (DAC bit k):
   sym[24k +: 24] ─► mux24to4 ─► mux4 ─► predriver x 2^k ─► sst_leg x 2^k ─► txp, txn
                                  ▲             ▲
                               pulsegen    pu_code, pd_code through codereg

   replica (legs A, B, C) ─► zq ─► 50 Ω board resistor to ground
          └─► comparator against vref ─► cmp_out

Stream k takes bit k of every symbol of a word. wclkgen divides ck0 by four at 2 Gb/s and by six at 3 Gb/s, and each of its select windows sel0 to sel5 lasts one ck0 period. The static AND-OR stage of mux24to4 picks one group of four symbols in each select window, two ranks of flops retime them, and mux4 passes one of them in each slot that pulsegen marks out. At 2 Gb/s sel4 and sel5 stay low and groups 4 and 5 sit idle. Stream k drives 2^k unit legs on each side, so the four streams together form a 4-bit DAC. wclkgen and mux24to4 are built from the same flop cell, dff.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * -
     - 2 Gb/s
     - 3 Gb/s
   * - rate3g
     - low
     - high
   * - Word, symbols a word
     - 16 bits (tx_data[15:0]), 16
     - 24 bits (tx_data[23:0]), 24
   * - Clock phases, slot
     - 500 MHz, 500 ps
     - 750 MHz, 333 ps
   * - wclkgen, select windows
     - ÷4, sel0 to sel3 of 2 ns
     - ÷6, sel0 to sel5 of 1.333 ns
   * - sym bits that move
     - sym[24k +: 16] of stream k
     - sym[24k +: 24] of stream k

Pins
----

These are the pins of the slice, the logic and the lane together.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground of the lane
   * - ck0, ck90, ck180, ck270
     - input
     - Four clock phases a quarter period apart, 500 MHz at 2 Gb/s and 750 MHz at 3 Gb/s (lane pins ck0_in to ck270_in)
   * - rate3g
     - input
     - Rate, static. Hold it low for 2 Gb/s with 500 MHz phases and high for 3 Gb/s with 750 MHz phases, and change it only while rst_n is low, in the order that the rate change below gives. wclkgen synchronises it to ck0 and takes the new rate at the next word boundary, and the logic takes it while its reset is held and shows it in register 12.
   * - rst_n
     - input
     - Reset of the logic, active low. wclkgen has no reset, so wclk keeps running while rst_n is low.
   * - wclk
     - output
     - 125 MHz word clock from wclkgen at both rates. It runs from the first ck0 edges and never stops. The logic runs on it and takes tx_data on its rising edge.
   * - tx_data[23:0]
     - input
     - Word to send, bit 0 first. At 2 Gb/s tx_data[23:16] is ignored.
   * - reg_write, reg_addr[3:0], reg_wdata[15:0]
     - input
     - Register port, written on a rising edge of wclk while reg_write is high
   * - reg_rdata[15:0]
     - output
     - The register at reg_addr, registered. It shows that register from the next rising edge of wclk.
   * - locked, cal_error
     - output
     - Calibration status, also in register 11
   * - txp, txn
     - output
     - Differential driver pads, 50 Ω each side, 200 fF of pad capacitance each
   * - zq
     - analog
     - Calibration pad. Connect a 50 Ω resistor from zq to ground on your board.
   * - vref
     - analog input
     - Mid-supply reference for the calibration comparator

The logic and the lane connect inside the slice through these signals.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Logic port (lane pins)
     - Function
   * - wclk, wclk_sym (wclk)
     - Word clock. The slice ties both logic ports to wclkgen's wclk. wclk_sym clocks only the registers that launch sym, through a short clock tree of their own, and the rest of the logic runs on wclk.
   * - sym[95:0] (sym0 to sym95)
     - Symbol bits. Stream k takes sym[24k +: 24], and bit k of symbol 4g + j drives its input 4g + (j + 1) mod 4 in group g, because the serialiser's second rank rotates each group by one. Groups 0 and 1 are launched on the falling edge of wclk and groups 2 to 5 on its rising edge, at both rates. At 2 Gb/s groups 4 and 5 are held low.
   * - pu_code[3:0], pd_code[3:0] (pu_in0 to pu_in3, pd_in0 to pd_in3)
     - Applied pull-up and pull-down codes, registered together in the lane on one wclk edge
   * - rep_pu_code[3:0], rep_pd_code[3:0], rep_pu_en, rep_pd_en (rep_pu0 to rep_pu3, rep_pd0 to rep_pd3, rep_pu_en, rep_pd_en)
     - Trial codes and enables of the replica legs
   * - rep_pu_plus, rep_pu_minus, rep_pd_plus, rep_pd_minus
     - Half-unit controls of the replica legs, for comparisons at code + ½ and code − ½
   * - cmp_clk, cmp_out
     - Comparator strobe and decision

A word taken from tx_data on a rising edge of wclk leaves on sym seven rising edges later at both rates, with groups 0 and 1 on the falling edge half a word before groups 2 and up. Symbol i of a word is formed from bits i − 6 to i + 1 of the serial stream, which reach into the words before and after it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.71 to 1.89 V (1.8 V nominal)
   * - Die temperature
     - −20 to 105 °C
   * - Data rate, rate3g low
     - 2 Gb/s NRZ, 16-bit words at 125 MHz, 500 MHz clock phases
   * - Data rate, rate3g high
     - 3 Gb/s NRZ, 24-bit words at 125 MHz, 750 MHz clock phases. The lane is not yet signed off at this rate.
   * - Clock phases
     - Driven through 50 Ω with 60 ps edges in the testbenches
   * - Word clock
     - 125 MHz at both rates. Phases at 750 MHz with rate3g low would run wclk at 187.5 MHz, for which the logic is not timed.
   * - Load
     - The project's 14 dB (at 1 GHz) differential host-board channel model, then a receiver of 50 Ω to common mode and 200 fF on each side
   * - Calibration resistor
     - 50 Ω from zq to ground

Results are given at the four corners of the locked sign-off limits, tt, slow, fast and slow_cold. At slow_cold only the two lanes run, and the drawn blocks are also signed off there and at fast hot, a crossed corner of their own.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 16 38

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.71 V
     - 105 °C
     - high
   * - fast
     - ff
     - 1.89 V
     - −20 °C
     - low
   * - slow_cold
     - ss
     - 1.71 V
     - −20 °C
     - high
   * - fast hot (drawn blocks)
     - ff
     - 1.71 V
     - 105 °C
     - low

No compliance with any standard is claimed. The channel is the project's own model of a host-board line.

Register map
------------

The register port writes the register at reg_addr on a rising edge of wclk while reg_write is high. reg_rdata is registered, so it shows the register at reg_addr from the next rising edge of wclk.

.. list-table::
   :header-rows: 1
   :widths: 10 20 46 14 10

   * - Address
     - Register
     - Bits
     - Reset
     - Access
   * - 0 to 7
     - Taps c−1, c0, c1 to c6
     - [9:0], two's complement with nine fraction bits (−1 to +511/512), read back sign-extended to 16 bits
     - −92, 312, −98, 2, −5, −2, −2, 0
     - read and write
   * - 8
     - FFE mode
     - [1:0]: 0 FFE off, 1 3-tap (c−1, c0, c1), 2 8-tap
     - 2
     - read and write
   * - 9
     - Data source
     - [1:0]: 0 tx_data, 1 PRBS7, 2 PRBS31
     - 0
     - read and write
   * - 10
     - Calibration control
     - [0] cal_enable. [1] cal_restart, which restarts calibration once and reads 0.
     - cal_enable 1
     - read and write
   * - 11
     - Calibration status
     - [3:0] applied pu_code, [7:4] applied pd_code, [8] locked, [9] cal_error
     -
     - read only
   * - 12
     - Rate
     - [0] rate3g, as the logic took it while its reset was held
     - the pin
     - read only
   * - 13 to 15
     - none
     - reads 0
     -
     - read only

A write of 3 to the mode or the data source is ignored. The reset taps are the specification's test taps, so 0.6096 reads 312. A PRBS gives 16 or 24 bits a word as the rate selects, and starts from its all-ones seed on the word after you select it.

Bring-up
--------

1. Power the lane and hold rst_n low. Set rate3g for your rate and run the four clock phases at the matching frequency, 500 MHz with rate3g low or 750 MHz with rate3g high. wclk starts with the first ck0 edges. Once the phases have settled, release rst_n. The logic takes rate3g while its reset is held, leaves reset on the second rising edge of wclk after the release, and takes register writes from the third. Register 12 shows the rate that it took.
2. Calibration starts by itself, since cal_enable resets to 1. The lane waits 125 words (1 µs) for the replica and the reference to settle, searches the pull-up code and then the pull-down code, and raises locked. Each search must end within 512 words, or cal_error is set. The lock times of the model are in the results below.
3. Choose the data source (register 9) and the FFE mode (register 8). To use your own taps, write them to registers 0 to 7. Where the magnitudes of the taps sum to more than 1, the largest sums saturate. The offset that the taps need is recomputed whenever you write a tap or the mode.
4. Read register 11. Once locked is 1, calibration runs in the background. Every 2,048 words (16.4 µs) it compares each replica leg at code − ½ and code + ½, and it moves a code by one LSB only when a majority of four decisions agrees at both points. New codes wait in shadow registers and are applied on a word boundary.
5. If cal_error is set, the loop is frozen, and after a run of steps in one direction the codes return to those from before it. Check the resistor on zq, then write 3 to register 10 (cal_enable and cal_restart) to calibrate again.

Changing the rate
~~~~~~~~~~~~~~~~~

The rate is changed under reset, because the phase source changes frequency with it. Assert rst_n, change rate3g and the phases as below, wait for the phases to settle, and release rst_n. To go up, raise rate3g and speed the phases to 750 MHz no sooner than 6 ck0 periods later. To go down, slow the phases to 500 MHz and lower rate3g after the next ck0 edge. wclkgen takes the new rate only at a word boundary, 2 to 7 ck0 edges after rate3g changes, and phases at 750 MHz while it still divides by four would run wclk at 187.5 MHz, for which the logic is not timed. wclk keeps running throughout.

After the reset the word framing starts at group 0, the FFE's history is clear, and calibration locks again in about 3 µs. Every register returns to its reset value, so write your taps, FFE mode and data source again.

Results
-------

Each row's source says what was simulated. "transistors" means ngspice on the netlists of the bench, with the named blocks taken from their layout extracted by Magic (capacitance only) and every other block a schematic with junction areas and estimated wire loads. "model" means the bit-by-bit model, whose parameters come from block benches at the same corner on those netlists. The lane's short runs show that the bits compared arrived intact, and no more.

The results tables below are generated by ``make datasheet`` from the sign-off output of the clean-clone CI of 4ed9a55, whose ``signoff run signoff/jurtex.toml`` ended SIGNOFF OPEN. Both lanes, the serialiser and wclkgen ran at all four corners. At slow_cold the 3 Gb/s lane sent 2 errors in 127 bits through a closed eye on the taps that it trained there, so its rows at that corner are not met and stay listed as pending. ``doc/failures.rst`` gives the cause.

.. include:: results.rst

Tap training at 3 Gb/s
~~~~~~~~~~~~~~~~~~~~~~

To train the taps, select PRBS7 with the FFE off (mode 0, data source 1) and let your receiver sample the far end once per UI at the phase of its largest main cursor. From at least 88 samples after 40 bits of history and the bits sent, a least-squares fit gives the pulse response cursors h−2 to h40 and a DC term, whether the eye is open or not. The zero-forcing solver (``model/jurtex/solver.py``) turns the cursors into the eight taps c−1 to c6, scaled to a sum of magnitudes of 1 and rounded to steps of 1/512. Write them to registers 0 to 7, then select 8-tap mode (mode 2). ``model/jurtex/estimate.py`` holds the fit that the 3 Gb/s lane bench uses in your receiver's place; the results give what it found on the transistor lane, with the estimate's main cursor and the rms of what the fit leaves unexplained (263.1 mV and 7.26 mV at typical).

Taps from the tap solver
~~~~~~~~~~~~~~~~~~~~~~~~

The zero-forcing tap solver (``model/jurtex/solver.py``) takes the model's pulse response at your corner (DAC levels, edges, slot timing and the channel), samples it once per UI at its peak, and solves for the eight taps c−1 to c6 that force the equalised pulse to 1 at the main cursor and to 0 at the seven cursors around it. It scales the taps to a sum of magnitudes of 1 and rounds them to the register format. Write the steps it prints to registers 0 to 7.

The model bench prints the solver's taps at each corner. These are from the clean-clone CI of 48a1e1d, before the 24-bit word and the rate pin (model at 2 Gb/s, from block benches with mux4 and pulsegen extracted; 127 bits of PRBS7 after a 64-bit pre-roll).

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 38

   * - Corner
     - Channel
     - Taps c−1 to c6 (steps of 1/512)
     - Far-end eye, 8-tap, solver taps
   * - tt
     - 14 dB
     - −27 +331 −137 +0 −7 −4 −3 −2
     - 384.96 mV by 0.84 UI, 0 errors
   * - slow
     - 14 dB
     - −29 +329 −138 +1 −7 −3 −3 −2
     - 357.29 mV by 0.84 UI, 0 errors
   * - fast
     - 14 dB
     - −26 +332 −137 −1 −7 −4 −3 −2
     - 410.93 mV by 0.84 UI, 0 errors
   * - tt
     - 18 dB
     - −45 +295 −150 +9 −7 −2 −2 −2
     - 207.45 mV by 0.64 UI, 0 errors
   * - slow
     - 18 dB
     - −46 +293 −150 +10 −7 −2 −2 −2
     - 194.61 mV by 0.65 UI, 0 errors
   * - fast
     - 18 dB
     - −44 +296 −150 +9 −7 −2 −2 −2
     - 218.64 mV by 0.63 UI, 0 errors

With the specification's test taps the same model bench gives 213.82 mV by 0.72 UI over the 14 dB channel at tt, so the solver's taps nearly double the eye there. The 18 dB rows are the stretch row eye18 (at least 40 mV, gates nothing).

The solver's 14 dB taps also went once through the transistor lane at tt: ``make lane-solver`` in a clean clone of b79f286 (the same circuits as 48a1e1d), every block a schematic, mux4 and pulsegen included, taps −28 +331 −137 +0 −7 −4 −3 −2 through the tap registers in Icarus. It gave 0 errors in 127 bits of PRBS7, an eye of 384.6 mV by 0.870 UI (the model 392.9 mV on the same bits, 2.15 % apart) and 25.94 pJ/bit with the replica's share. 127 bits show no error rate.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow on sky130hd with ``flow/run.sh`` (``make flow``), from ``flow/config.mk`` and ``flow/constraint.sdc``. The constraints hold the word clock at 8 ns at both rates and the inputs 2 ns after its rising edge. Each group of sym bits is held from the wclk edge that launches it to the instants at which the serialiser samples it at either rate, and cells and nets take a 5 % derate, early and late. The flow repairs and times three Liberty views and ends at detailed routing. The views are ss, 100 °C, 1.60 V (slow), ss, −40 °C, 1.60 V (slow and cold) and ff, −40 °C, 1.95 V (fast).

The sym launch registers take wclk through a logic port of their own, wclk_sym, which the slice ties to wclkgen's wclk, so the flow builds them a short clock tree of their own, and sym's pins sit with wclk_sym in the middle of one edge of the logic. Every path then meets at the three views. At ss, −40 °C wclk's tree takes 1.85 to 2.32 ns and wclk_sym's 0.63 to 0.71 ns, so the sixteen group-2 sym bits, which rank 1 samples 3.333 ns after wclk's rising edge at 3 Gb/s, are out with time to spare before the 2.733 ns that the constraints allow them.

The slack and sym clock-to-output figures in the table come from the sign-off's flow bench in the clean-clone CI of 4ed9a55, where ``make flow-build`` routed the logic in about 15 minutes on six cores beside the rest of the CI. They equal those of the clean-clone CI of b5fc198, from which the clock trees and the cell count come.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss, 100 °C, 1.60 V
     - ss, −40 °C, 1.60 V
     - ff, −40 °C, 1.95 V
   * - Worst setup slack after routing
     - 0.4433 ns
     - 0.2962 ns
     - 2.0280 ns
   * - Worst hold slack after routing
     - 0.3774 ns
     - 0.2248 ns
     - 0.0775 ns
   * - wclk clock tree, rising edge
     - 1.56 to 1.93 ns
     - 1.85 to 2.32 ns
     - 0.61 to 0.74 ns
   * - wclk_sym clock tree, rising edge
     - 0.57 to 0.64 ns
     - 0.63 to 0.71 ns
     - 0.23 to 0.26 ns
   * - sym clock-to-output from wclk_sym, falling edge (groups 0 and 1)
     - 1.74 to 2.23 ns
     - 1.86 to 2.55 ns
     - 0.61 to 0.79 ns
   * - sym clock-to-output from wclk_sym, rising edge (groups 2 to 5)
     - 1.68 to 2.18 ns
     - 1.86 to 2.40 ns
     - 0.61 to 0.76 ns
   * - Cells after synthesis
     - 18,469
     -
     -
   * - Routing violations
     - 0
     -
     -

The lane bench launches each sym bit at these clock-to-output figures: the latest at ss, 100 °C for the slow corner, the latest at ss, −40 °C, 1.60 V for the slow_cold corner (2.55 ns from the falling edge and 2.40 ns from the rising edge), the earliest at ff for the fast corner, and the latest at tt, 25 °C, 1.80 V (0.91 to 1.19 ns, timed by ``make launch-table`` on the same routed design, not a sign-off row) for the typical corner. They sit in ``model/jurtex/launch.csv``, and the flow bench fails if that table drifts from the routed figures by more than 0.02 ns.

The kit has no ss view at 1.71 V or −20 °C, so both ss views lie below your lowest supply and on either side of your coldest temperature: the logic's timing at ss, 1.71 V, −20 °C is bounded by the two views that the flow repairs and times, not measured.

Figures
-------

Every figure names the command that draws it and what it was drawn from. RUN is the sign-off output folder of the lane (``build/signoff/jurtex`` of a run), and RUNNAME the run's name. The eyes at both rates, the training trace, the codes and the bathtub below come from the clean-clone CI of 4ed9a55. At a bit error rate of 1e-12 the bathtub is 0.61 UI wide at tt, 0.60 UI at slow and 0.61 UI at fast. The channel and layout pictures are drawn from the project's own sources.

.. figure:: eye_corners.png
   :alt: Far-end eyes at 2 Gb/s at tt, slow, fast and slow_cold, 8-tap and FFE off

   Far-end eyes at 2 Gb/s at tt, slow, fast and slow_cold, 8-tap (top) and FFE off (bottom), 127 bits of PRBS7 each. Extracted: transistors with mux4 and pulsegen extracted, from the lane's ``lane.raw`` files of the run, folded at the phase that the lane bench found. ``make datasheet-eyes RUN=... RUNNAME=...``

.. figure:: eye_corners_3g.png
   :alt: Far-end eyes at 3 Gb/s at tt, slow, fast and slow_cold, 8-tap on the trained taps

   Far-end eyes at 3 Gb/s at tt, slow, fast and slow_cold, 8-tap on the taps trained at each corner, 127 bits of PRBS7 each. The eye at slow_cold is closed, with 3 errors. Extracted: transistors with mux4 and pulsegen extracted, from the 3 Gb/s lane's waveforms of the run. ``make datasheet-eyes3g RUN=... RUNNAME=...``

.. figure:: training_3g.png
   :alt: Tap training at 3 Gb/s at tt, slow, fast and slow_cold

   Tap training at 3 Gb/s at tt, slow, fast and slow_cold over the 14 dB channel. Left, the pulse response that the estimate found on the transistor lane against the model's pulse from an AC run, relative to the main cursor. Right, the trained taps beside the taps from the model's pulse. Extracted: transistors with mux4 and pulsegen extracted, from the 3 Gb/s lane's logs of the run. ``make datasheet-training RUN=... RUNNAME=...``

.. figure:: bathtub.png
   :alt: Bathtub of the model at tt, slow and fast

   Bathtub at tt, slow and fast. Model: PRBS31 through the 8-tap FFE with the test taps at the codes that the run's model locked on, with 2 mV rms of white Gaussian noise at the far-end sampler and 2 ps rms of Gaussian jitter on every edge (assumed, carried to first order), from block benches rebuilt on the run's own netlists. Each point is an estimate of the bit error rate, the mean Gaussian tail of every bit's noiseless margin, not a count. ``make datasheet-bathtub RUN=... RUNNAME=...``

.. figure:: ramp_codes.png
   :alt: Calibration codes over the 1 ms ramp at tt, slow and fast

   Applied pull-up and pull-down codes over the 1 ms ramp from −20 °C and 1.71 V to 105 °C and 1.89 V. Model: the logic in Icarus tracking on the model, from the run's model bench at tt, slow and fast. ``make datasheet-codes RUN=... RUNNAME=...``

.. figure:: channel_loss.png
   :alt: Differential insertion loss of the bench channels

   Differential insertion loss of the 14 dB and 18 dB bench channels. Schematic: ngspice AC runs of the channel netlists, with the analytic line dotted. ``make doc/channel_loss.png``

.. figure:: mux4_layout.png
   :alt: mux4 layout

   mux4 as drawn. Layout: KLayout's picture of the GDS that ``layout/mux4.tcl`` writes. ``make doc/mux4_layout.png``

.. figure:: pulsegen_layout.png
   :alt: pulsegen layout

   pulsegen as drawn. Layout: KLayout's picture of the GDS that ``layout/pulsegen.tcl`` writes. ``make doc/pulsegen_layout.png``
