Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and got only the requirements and the plan. Each finding below has a case that fails, and the plan was fixed for every one. A second review of the plan added cases 9 and 10. The lane that landed first was then reviewed as a designer would at a design review (cases 11 to 19), and the plan's changes after it were read once more (cases 20 to 24). The built specification was reviewed again in the same way (cases 25 to 36), and the plan for the 3 Gb/s mode once more (cases 37 to 40). After the 3 Gb/s lane landed, it was reviewed again in the same way on the landed netlists (cases 41 to 53), and the plan's changes after that review once more (cases 54 to 57). The last column says which test or run covers the finding and whether it exists yet. A finding whose fix has not landed says open there, and where it leaves a row or part of the specification unmet, that item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - A binary search ends up to one LSB on one side of the trip point, and background tracking dithers between two codes. At ff and −20 °C the pull-up lands at 48.1 Ω and the pull-down at 46.0 Ω from steps alone, and replica and drift terms take it to 44.0 Ω.
     - serious
     - Replica legs carry half a trim unit, so the search compares at code + ½ and ends on the nearest code. Background tracking compares at code ± ½ and moves only when both agree. A pull-down update waits for a pending pull-up update. R_pd is budgeted with both steps.
     - Rows impedance and impedance_mismatch from the driver bench, which calibrates the transistor replica and comparator with the RTL in co-simulation. Logic bench case ``steady_input`` (built).
   * - 2
     - Trim range runs out at the temperature ends, and a code at a rail is taken as a failure. With a 25 % switch share the pull-down needs code 14.6 at slow and 0.9 at fast, the search ends on a rail, cal_error fires and the reset code gives about 60 Ω.
     - serious
     - The resistor carries at least 90 % of each finger. The fixed finger is about 78 % of the unit conductance and a trim unit about 3 %, so codes 0 to 15 span 0.78 to 1.23 around the kit's spread. Codes 0 and 15 are legal, and cal_error needs four more majorities past a rail.
     - ``benches/sst_leg_dc.sp`` gives the code table at each corner and temperature end, and the driver bench prints the codes it locks on. Logic bench case ``rail_hold`` (built).
   * - 3
     - An open or shorted board resistor after lock walks both codes to a rail before any error is raised, leaving the driver at 63.9 Ω.
     - moderate
     - Four steps in one direction within 100 µs, or a rail under continuing pressure, set cal_error, freeze the loop and restore the codes from before the run of steps.
     - Logic bench cases ``resistor_open`` and ``resistor_short`` (built).
   * - 4
     - The energy budget undercounted the driver at mid codes and the replica.
     - minor
     - The budget was corrected to about 22 pJ/bit. The lane's figure adds the replica's duty-averaged energy.
     - Row energy, from the lane bench at the typical corner, which adds the replica's duty-averaged share from the replica's own current at the corner (built).
   * - 5
     - CI had no time margin for the lane's pre-roll, the planted faults and the size of the logic.
     - serious
     - 64 bits of pre-roll before 127 measured bits, faults aimed at short benches, and a pipelined FFE.
     - ``.ci/run`` prints its wall time. The three faults aim at the logic bench, the driver bench and the model bench, which run in minutes (built).
   * - 6
     - In 3-tap mode the offset C included taps that the mode does not use, which moved symbols near rounding edges.
     - minor
     - C is the sum of the taps of the current mode, recomputed on every tap or mode write.
     - ``tests/test_ffe.py`` holds the reference to it with nonzero c2 to c6 in 3-tap mode, and the logic bench compares the RTL with that reference in all three modes (built).
   * - 7
     - The FFE-off swing estimate used 1.8 V and the peak instead of the sampling instant. With a 40/60 skin and dielectric split and 10 % DC loss the far-end value is 0.87 Vppd.
     - moderate
     - The swing is taken at the eye's sampling phase on the last of seven ones against the last of the longest run of zeros, budgeted at 1.71 V and 55 Ω, on a channel whose loss split and DC resistance come from a stated physical line.
     - Row swing_ffe_off from the lane bench, and the channel netlist with its loss plot (built).
   * - 8
     - Background dither across the major carry flips all four code bits at once, and skew between them at the predrivers passes briefly through code 0 or 15.
     - minor
     - The dead band of finding 1, and pu_code and pd_code registered together in the lane on one wclk edge.
     - The lane bench moves both codes by one LSB at a word boundary during the 8-tap run, from the codes that the logic found on the model, and counts bit errors (built).
   * - 9
     - At code 0 the replica can't make the comparison at code − ½. At the fast corner a comparator offset inside the budget moves the ideal code from 1.3 to 0.4, the search locks at 0, and the lower comparison then needs code −1. A wrapped code tests 15½, a clamped one tests +½, and either stalls tracking or raises a false cal_error.
     - moderate
     - Each replica leg keeps a comparison below code 0, for example half a trim unit split off the fixed finger that is switched off for the lower comparison at code 0.
     - Each replica leg has half a trim unit split off its fixed finger, which the minus enable switches off, so code 0 − ½ is a real comparison (``benches/replica_tb.sp`` measures it at five corners). Logic bench case ``code_zero_drift`` (built).
   * - 10
     - The driver and the replica share one pair of code buses, so each background comparison at code − 1 also moves the live driver by one LSB for 128 bits, and trial codes bypass the shadow registers.
     - moderate
     - The replica takes its own trial codes (rep_pu_code, rep_pd_code). The lane's code register feeds only the predrivers, from the applied codes.
     - The replica has its own code inputs, and logic bench case ``codes_still_in_comparisons`` checks that the applied codes hold still (built).
   * - 11
     - mux4 is a static NAND2-NAND4 gate, not the NAND-and-cascode multiplexer with its reset path. It has no summing node, current-source load or reset device.
     - serious
     - mux4 is rebuilt in the plan's NAND-and-cascode topology before it is drawn.
     - Closed. mux4 is now four NAND-type units a half, each a pulse, a data and a cascode NMOS into a summing node loaded by a PMOS source and a kit resistor, with a reset inverter from the next slot's pulse on each cascode gate and a differential restoring stage. ``signoff run signoff/mux4.toml`` judges the drawn block's skew at five corners on its extracted netlist (figures in the README). Its delay after long runs of equal bits first closed the lane's FFE-off eye at slow (3 errors in 127 bits); with wider preamplifier diode loads and a shorter reference resistor the lane on the extracted mux4 and pulsegen has 0 errors in both modes at every corner (clean-clone CI of 48a1e1d).
   * - 12
     - Pad crossings of txp and txn are 38 to 42 ps apart at the slow corner, and the pad common mode moves by 0.2 V.
     - serious
     - The predriver's rising and falling paths are balanced at every corner. Its four stages were resized so that the path to a rising txp and the path to a falling txn track as the NMOS to PMOS strength ratio moves.
     - ``benches/predriver_tb.sp`` judges each edge pair at 8 ps and gives 2.8, 7.0 and 4.5 ps worst at tt, slow and fast over codes 0, 7 and 15 (``python3 benches/blocks.py --points tt slow fast -- benches/predriver_tb.sp``, schematic). Row pad_skew from the lane bench at every corner (built).
   * - 13
     - Adjacent pulses leave a 0.4 ps gap at ss, 1.71 V and −20 °C, and mux4's s to sb skew reaches 21 to 23 ps there.
     - serious
     - pulsegen is designed for 5 to 40 ps of overlap and mux4 for 15 ps of skew at the three corners and both crossings.
     - Closed. pulsegen now ends each pulse and starts the next on one rising edge of one phase; ``signoff run signoff/pulsegen.toml`` judges overlap at five corners and ``signoff run signoff/mux4.toml`` judges skew at five corners, both on the extracted netlists (figures in the README).
   * - 14
     - Low-Vt NMOS is used where the slot does not need it.
     - moderate
     - Regular Vt unless a bench fails without low Vt, with that run kept as a design failure note.
     - Closed. Every NMOS of mux4 and pulsegen is nfet_01v8, and both blocks' rows hold at five corners with it, so no low-Vt device and no note is kept.
   * - 15
     - stream.spice and lane.spice put no capacitance between blocks, so energy and skew are optimistic.
     - moderate
     - Wire loads from a stated floorplan are in both files, on clock trunks, select lines, code buses, s and sb, and the pad nets.
     - Rows energy and pad_skew from the lane bench (built).
   * - 16
     - The predriver's last stage drives the switches at a fanout of about 1.5.
     - moderate
     - The last stage now drives the fixed switches at a fanout of about 4.6, sized with the skew fix.
     - ``benches/predriver_tb.sp`` at three corners gives 5.07 pJ per data transition of the segment-3 predrivers at tt and code 7 (schematic). Row energy (built).
   * - 17
     - Block testbenches can't fail. A failed measure keeps its old value, margins start at a passing value, and mux4 and mux16to4 take ideal-timed inputs.
     - moderate
     - Every measure is guarded, each block is fed by its real neighbours, every bench prints failures, and ``make blocks`` fails on any.
     - ``make blocks`` runs every block testbench at tt, slow and fast (built).
   * - 18
     - The streams share one mismatch draw per segment, so the 8 legs of the MSB never differ.
     - moderate
     - The driver bench instantiates the 15 legs of each side, each with its own predriver, one by one.
     - Rows inl and impedance_mismatch from the driver bench (built).
   * - 19
     - The lane costs 4 to 6 CPU s a bit, not 1, and CI took 1,250 s for the lane alone.
     - moderate
     - The budget is corrected, and the lane's cost is cut where the design is untouched.
     - ``.ci/run`` prints its wall time (built).
   * - 20
     - The overlap row and the mux4 skew row conflict while a unit stops on its own pulse's falling edge.
     - serious
     - Each unit's reset is driven by the next slot's pulse, and mux4 is tested with pulses from pulsegen at the same corner.
     - Closed. Each unit's cascode gate is pulled low by the next slot's pulse, and ``benches/mux4_skew.sp`` takes its pulses from clkbuf and pulsegen at the same corner; skew and overlap hold together at five corners on the extracted netlists.
   * - 21
     - A single-ended restoring inverter can't hold 15 ps of s to sb skew over supply within the energy budget.
     - serious
     - A differential restoring stage switches s and sb together.
     - Closed. A preamplifier on the two summing nodes drives crosswise mirrors and a latched inverter pair, so s and sb switch together; the drawn block's skew holds at five corners. Its data-dependent delay after long runs (delay spread 19.4 ps at tt and 28.5 ps at slow, extracted) no longer costs the lane a bit at any corner (clean-clone CI of 48a1e1d).
   * - 22
     - The replica's energy was undercounted at four comparisons every 256 words.
     - serious
     - Background comparisons run every 2,048 words. Four decisions at each of two points for each of the two phases take 1,024 ns of every 16,384 ns, so the replica is on 6.25 % of the time, about 1.0 pJ/bit, twice the plan's figure, because the plan counted one phase.
     - Row energy, whose figure adds the replica's share at that duty. Rows ramp_impedance and ramp_errors from the model bench (built).
   * - 23
     - The pad skew row had no allocation, and the predriver aimed at each pad's own rise against its fall.
     - serious
     - mux4 gets 5 ps and the predriver with its leg 8 ps, measured as txp against txn at tt, slow and fast.
     - Row pad_skew holds: 12.35, 12.07 and 8.63 ps at tt, slow and fast on the lane with mux4 and pulsegen extracted (clean-clone CI of 47dfdc4). The allocation does not hold everywhere. The drawn mux4 gives 10.22 ps of s to sb skew at tt against its 5 ps share (3.84 ps at slow, 3.61 ps at fast, extracted, in a clean clone of 47dfdc4), and the predriver with its leg holds 8 ps at tt, slow and fast in ``benches/predriver_tb.sp`` but misses it by 0.07 ps at ss, 1.71 V and −20 °C (schematic). mux4's share comes back with its new restoring stage, and the predriver's with the drawn predriver, whose locked skew row holds 8 ps at five corners.
   * - 24
     - The pulse width budget contradicted the overlap row, and the lane's fast run was near its time limit.
     - moderate
     - The width budget is replaced by the overlap row, and the lane bench gets 60 minutes.
     - The lane bench's 60 minutes (built). The overlap row comes with the drawn pulsegen.
   * - 25
     - mux4's restoring stage holds memory of the last bit. The summing nodes cross 40.0 to 42.2 ps after the pulse whatever the run, but s and sb cross up to 10 ps later after a run of two to seven equal bits than after a single bit, and about 210 ps of mux4's 255 ps latency is spent in the stage. The extracted spread is 19.4 ps at tt and 28.5 ps at slow, 8.6 % of a 333 ps slot.
     - serious at 3 Gb/s
     - A restoring stage without memory, at 0.7 mA a stream, with the current cut taken from that stage and not from the units.
     - Open. ``benches/mux4_skew.sp`` now prints spread_ps from a 3 Gb/s run of runs of one to seven equal bits: 29.29 ps at tt on the extracted mux4 against the row's 15 ps. The row stays pending until the restoring stage is redesigned.
   * - 26
     - mux4's cascode bias swings 1.162 to 1.348 V every slot at tt as the four reset inverters recharge the cascode gates from a 9 kΩ resistor with no decoupling, and the PMOS loads sit in triode, not as the current sources that their notes call them.
     - moderate
     - vcas held within 20 mV by a kit capacitor or a low-impedance bias, and notes beside the load devices that say what they do.
     - Open. It comes with mux4's new restoring stage, whose bench prints the vcas ripple.
   * - 27
     - The logic's slow Liberty view does not bound the range. Setup slack is +0.25 ns at ss, 100 °C, 1.60 V but −0.64 ns at ss, −40 °C, 1.60 V, so ss at 1.71 V and −20 °C is bracketed, not timed, and repair never sees the cold view.
     - serious
     - The flow times and repairs at ss, −40 °C, 1.60 V as well, and the FFE gets the pipeline stage that this needs.
     - Closed. The flow repairs and times ss, −40 °C, 1.60 V beside its slow and fast views, its bench prints cold_setup_slack_ns, and the FFE, the tap offset, the calibration loop and reg_rdata gained the pipeline stages that the cold view needs. The sixteen group-2 sym bits, whose 3 Gb/s sampling instant left no room for the logic's own clock tree, leave from registers on a clock port and tree of their own, wclk_sym, with their pins on one edge. Rows flow_setup and flow_setup_cold are met: +0.4433 ns at slow and +0.2962 ns at cold (clean-clone CI of b5fc198).
   * - 28
     - The SDC's sym window and the lane's launch delay are assumptions. The SDC took group 0 as sampled 6 ns after launch where the serialiser samples it 5 ns after, and the lane bench launches sym 300 ps after wclk.
     - moderate
     - Output delays per group from the sampling instants of both rates, and the lane's clock-to-output from the routed logic's timing at each view.
     - Closed. The SDC's output delays come from each group's sampling instant at both rates, the tighter rate for setup and for hold. The lane benches and the model's four-stream slot bench launch each sym bit at the routed clock-to-output for their corner and its launch edge, from a launch table timed on the routed logic at the tt, ss and ff views (`make launch-table`): the latest at tt and slow, the earliest at fast. The flow bench fails when the table differs from the fresh routed figures at the slow and fast views by more than 0.02 ns. With those launches, up to 2.23 ns after the edge at slow, the lane gave 0 errors in both modes at every corner in the clean-clone CI of b5fc198, and a scratch run at slow with sym launched up to 2.79 ns after the edge also gave 0 errors. One gap stays: the bench counts each launch from the ck0 edge that opens the window, not from its own simulated wclk, so it leaves out wclkgen's delay (wclk rises 422 ps after that edge at tt and 531 ps at slow in the lane's runs) and adds the delay of the kit buffer that drives each sym node; at slow the scratch run's later launch covers the first.
   * - 29
     - The model's slot timing comes from a 1010 pattern on stream 3 alone. It holds no run-length dependence and no skew between streams, so the model's eye is 0.72 UI wide where the transistors give 0.68 UI.
     - moderate
     - Edge times against run length and direction for all four streams from a PRBS run at the corner and rate, and the model's width error printed beside its height error.
     - Closed. ``model/jurtex/slots.py`` runs the four streams side by side, one PRBS7 period each, at the corner and each rate, and fits each stream's crossings as a term for each position and direction plus one for the run before the edge (one to four, and five or more, since PRBS7 holds no rising edge after seven zeros); the far end delays each stream's share of a symbol change by its own term. Stream 3 crosses about 34 ps after stream 0, which the 1010 bench on stream 3 could not see (``doc/failures.rst``). In the clean-clone CI of ed61b72 the model's 2 Gb/s eye is 0.68, 0.65 and 0.67 UI wide against the transistors' 0.68, 0.68 and 0.69 UI, and both lane benches print the width error beside the height error: 0.00, 4.41 and 2.90 % at 2 Gb/s, and 10.1 % at 3 Gb/s at typical.
   * - 30
     - Random jitter is a typed constant of 2 ps rms, not a bench result.
     - moderate
     - rms jitter from a .noise run of each stage of the clock and data path, divided by the slew at its crossing, with the stages added in quadrature. Receiver voltage noise stays a stated assumption.
     - Open. The model still assumes 2 ps rms of jitter and 2 mV rms of noise, and every figure that rests on them says so.
   * - 31
     - The 1 ms ramp's bits do not pass through the RTL. The RTL runs the calibration, but the 2,000,003 bits come from a Python PRBS31 and FFE.
     - moderate
     - The ramp reads the RTL's own sym words while the calibration tracks.
     - Closed. The model bench runs the logic's own PRBS31 and 8-tap FFE in Verilator (``tb/rampwords_tb.sv``, built by ``make all``) for the words that the ramp needs, compares every word with the Python FFE of the aligned PRBS31 bits, and sends the logic's codes over the ramp while the loop in Icarus gives each bit its codes, temperature and supply. Icarus took about 81 CPU minutes for those words, and Verilator takes under a second (see ``doc/failures.rst``). In the development run of this change at tt all 125,006 words equalled the reference, and the ramp gave 0 errors in 2,000,007 bits with a noiseless eye of 173.97 mV. Rows ramp_errors and ramp_bits judge the ramp at every corner, and ``tests/test_rampwords.py`` tests the reader, the alignment and the reference check, and runs the Verilator bench on 200 words against the reference.
   * - 32
     - The floorplan behind the wire loads does not fit the drawn blocks. lane.spice assumes 50 µm stream rows with pulsegen beside mux4 in 40 µm, where the drawn mux4 alone is 84.7 × 60.1 µm.
     - moderate
     - A floorplan from the drawn sizes, and wire loads from it.
     - Open. It comes with the drawn predriver and leg, when four blocks of the stream are drawn.
   * - 33
     - The lane simulates blocks that sit idle. The replica, comparator and code register are 608 of the lane's 2,630 transistors and never switch in the data runs, and the decks print no CPU figure.
     - moderate
     - The replica and comparator leave the lane decks, their energy comes from their own benches, and each lane run prints its CPU seconds a bit.
     - Built. The lane benches simulate the data path (``spice/datapath.spice``), which ``spice/lane.spice`` holds beside the replica and comparator; the replica's and comparator's energy comes from their own run, weighted by the logic's schedule, and each lane run prints cpu_s_per_bit with its accepted and rejected time points. At tt on the schematics the split left every figure unchanged and cut the CPU a bit from 4.7 to 4.0 s; 1.5 s is not reached.
   * - 34
     - The drawn mux4 is sparse, each device in its own guard ring, and its script is a small router of row, channel and track procedures.
     - minor
     - Shared wells and guard rings, and wires drawn one by one, when the new restoring stage is drawn.
     - Open. It comes with mux4's redrawing.
   * - 35
     - Every schematic is a grid of labelled devices with no wire.
     - minor
     - Blocks that are redesigned or drawn are redrawn with wires and symbols placed where the signal flows.
     - Partly built. wclkgen, mux24to4 and the flop cell dff are drawn with wires and symbols, the flops placed as dff instances. The other schematics are still grids of labelled devices.
   * - 36
     - Documents lag the design. Row 23 quoted pad skew from the schematic blocks, three failure notes still read as open, eleven bench decks include the kit's standard cells by a fixed path, and the pulsegen overlap measure has no test of a missing or garbled input.
     - minor
     - Documents as a user guide from one run, decks that take the kit from PDK_ROOT, and tests for the overlap deck's measures.
     - Partly built. Row 23 quotes the drawn blocks' figures, every failure note says whether it is closed or open, every bench deck takes the kit's standard cells through PDK_ROOT, and ``tests/test_pulsegen_overlap_bench.py`` tests the overlap deck's measures with known, missing and garbled inputs.
   * - 37
     - A rate change stops the logic's own clock. A register write that holds the serialiser in reset clears wclkgen's flops and stops wclk, and a ÷4 counter that leaves its third flop at 0 can pass through 010, which divides by 2 in the ÷6 sequence.
     - serious
     - rate3g is a static pin set with the phase source and synchronised inside wclkgen. The counter is self-starting, has no reset and never stops wclk, and a rate change is made under the lane's reset.
     - Built. wclkgen is one three-flop Johnson counter on ck0 with no reset, ÷4 or ÷6 by rate3g synchronised inside it, and ``benches/wclkgen_tb.sp`` runs both rates, starts from both illegal states, and changes the rate both ways with wclk running. Logic bench case ``rate_change`` changes the rate both ways under reset, and the reset test covers both rates.
   * - 38
     - Group 2 needs a different launch edge at the two rates. Launched on the falling edge at 3 Gb/s as first planned, at 2 Gb/s symbols 8 to 11 would go out one word early.
     - serious
     - Groups 0 and 1 are launched on the falling edge of wclk and groups 2 and up on the rising edge at both rates, with output delays per group in the SDC.
     - Built. The logic launches groups 0 and 1 on wclk's falling edge and groups 2 to 5 on its rising edge at both rates, and the logic bench compares the RTL's sym with the reference at both rates. Rows prbs at every corner; the flow rows, met with the sym registers on their own clock tree (see case 27).
   * - 39
     - The mux4 spread budget took the summing nodes' 2 ps from the 2 Gb/s slot. A node with τ = 120 ps moves its crossing by 7.7 ps in a 333 ps slot, and a 20 % cut of the unit current gives τ = 150 ps and 17.2 ps, past the 15 ps row from the summing nodes alone.
     - serious
     - The summing nodes are budgeted at τ ≤ 100 ps at slow, the current cut comes from the restoring stage, the mux4 bench prints the summing nodes' own spread, and the model's slot timing is taken at each rate.
     - Open. The mux4 bench prints the summing nodes' own spread at both rates (10.6 ps at 3 Gb/s at tt, extracted), and the model takes the four streams' timing at each rate (row 29); the current cut comes with the restoring stage.
   * - 40
     - CI with both rates was undercounted. The 3 Gb/s lane needs about 480 bits a corner in series, and dropping the idle blocks saves at most 23 %.
     - moderate
     - The bits and the serial chain are budgeted, step control is measured by each run's time-step count, and the project's own limit is 60 minutes of CI with both rates.
     - Partly built. Both lanes run in the sign-off, the 3 Gb/s lane first, and the block decks that the lane, the 3 Gb/s lane and the model bench share at a corner run once. Three step-control settings each moved a lane figure by more than 1 mV or 0.01 UI (``doc/failures.rst``), so the lane still takes 4.3 to 5.2 CPU s a bit at 2 Gb/s and 5.6 at 3 Gb/s in CI, and ``.ci/run`` with both rates runs well past 60 minutes on 8 cores (see the README).
   * - 41
     - The lane's corners do not bound its range. At ss, 1.71 V and −20 °C, single ones at 3 Gb/s leave mux4 as runts, and no row judges them. On the extracted mux4 with the real clkbuf, wclkgen and mux24to4, s reaches only 1.165 to 1.26 V in slots 1 and 57 against a 1.539 V check, sb stays at 0.36 to 0.49 V, and the mux4 bench prints failures = 3, which no row reads. The summing nodes cross 67 to 98 ps after the pulse but s and sb cross 471 to 547 ps after it, so the restoring stage alone takes 400 to 450 ps of a 333 ps slot. The sign-off did not run the lane at that corner. A single run on the CI's netlists with a launch table from the cold view carried both rates with 0 errors (200.0 mV by 0.68 UI at 2 Gb/s and 140.5 mV by 0.62 UI at 3 Gb/s, with the model within 0.65 and 0.89 %), because the predriver regenerates the runts. The margin that is lost is mux4's.
     - serious
     - The lane's rows also run at slow_cold (ss, 1.71 V, −20 °C), and mux4's failures become a row at five corners. The new restoring stage settles within one 3 Gb/s slot after the summing node at slow_cold, and single bits reach 90 % of the rails.
     - Closed as a finding, with the redesign open. Every lane and lane3g row runs at slow_cold in the sign-off, on a launch table with slow_cold rows from the cold view (ss_n40C_1v60), and mux4's failures are a locked row at five corners that the mux4 bench prints. In the clean-clone CI of 4ed9a55 the 2 Gb/s lane met every row at slow_cold (199.4 mV by 0.68 UI, pad skew 14.73 ps), while the 3 Gb/s lane there gave 2 errors in 127 bits and a closed eye on taps trained at that corner, and mux4's bench gave failures = 3. On the schematic mux4 the same 3 Gb/s lane carried its bits there (0 errors, 137.5 mV by 0.64 UI, a development run on 0b942db), so its rows at slow_cold and mux4's failures stay in ``signoff/pending`` until the restoring stage is redesigned.
   * - 42
     - The lane launches sym earlier than the logic does. ``benches/lane.py`` counts each launch from the ck0 edge, while the simulated wclk rises 422, 531 and 341 ps after that edge at tt, slow and fast, and the kit buffer that stands in for the output cell adds 110 to 160 ps of its own. Group 2 at 3 Gb/s therefore leaves at 2.18 ns in the bench, where the routed logic sends it at about 2.71 ns at slow. A reduced deck at slow and slow_cold still captured it at 2.71 and at 3.10 ns (about 0.56 ns of data slack against 0.93 ns in the lane), and a launch at 3.354 ns fails with 28 failures.
     - moderate
     - Each sym bit leaves at its own simulated wclk edge plus the routed clock-to-output for that edge, less the kit buffer's delay. The bench fails when the framing that it measures differs from the assumed one by more than 20 ps.
     - Closed. A short clock-only run at the corner (clkbuf, wclkgen and the gates on the clock trunks and wclk, ``model/jurtex/framing.py``) gives wclk's own edges and the kit buffer's delay into a serialiser input in each direction. Both lane benches, the four-stream slot run and the serialiser bench launch each sym bit at its own wclk edge plus the routed clock-to-output, each source early by the buffer's delay in its own direction, and fail if their own run's wclk or sym ports 0 and 8 stand more than 20 ps off (``tests/test_framing.py`` has a late wclk, a missing edge and a port off its launch). In the clean-clone CI of 4ed9a55 (mux4 and pulsegen extracted) every lane run's wclk and sym ports stood within 2.2 ps of its framing at all four corners.
   * - 43
     - The routed logic's ports are buffered with clock delay cells. The flow put sky130_fd_sc_hd__clkdlybuf4s15_1 on all 137 outputs and 42 inputs. At the cold view these cells take 0.68 ns of group 2's 2.16 ns path and 1.00 ns of the path that sets flow_setup_cold (+0.296 ns), while the lane stands in for the output cell with buf_2.
     - moderate
     - The ports are buffered with sky130_fd_sc_hd__buf_2 (the flow's buffer_ports with -buffer_cell), repair leaves the delay cells out, and the launch table is generated again.
     - Open. Rows flow_setup_cold and flow_hold and the launch table's check are to cover it.
   * - 44
     - Hold is judged at two of the logic's views. ``benches/flow.py`` builds hold_slack_ns from the slow and fast views. The cold view's +0.2248 ns is printed but judged by nothing, and a test requires that a bad cold hold stays out of the figure. The hot view (ff, 100 °C, 1.95 V) is never timed, although 470 of 2,646 arcs are more than 10 % faster there than at −40 °C and the FFE's register-to-register hold paths sit at +0.10 ns at ff and −40 °C.
     - moderate
     - The hold figure is the worst over all views, and the flow times ff, 100 °C, 1.95 V as a fourth view.
     - Open. The figure behind row flow_hold covers the slow, cold and fast views only, and the hot view is listed in ``signoff/pending`` under flow_hold_hot. Row flow_hold and a test that a bad cold or hot hold fails are to cover it.
   * - 45
     - The serialiser's margins are taken against a setup time that the flop does not have. Before ckb falls, dff's 0.5 µm master input gate must pull about 10 fF through the master inverter's threshold, so a falling input is lost 56 to 61 ps before the clock pin at slow and 49 to 69 ps before it at slow_cold. The README states about 20 ps and the bench takes its 50 ps target at the pin, so rank 1's 140 ps at slow is 80 to 90 ps of real slack.
     - moderate
     - The master input gate is widened (1.5 µm gave 25 to 31 ps at slow, with clock-to-q 10 to 13 ps longer). The mux24to4 bench takes each margin net of the flop's setup for that polarity at the corner and requires 50 ps beyond it.
     - Closed. dff's master input gate is 1.5 µm on each side and its clock inverters 2 and 1 µm (8515e06). ``benches/flop.py`` bisects setup and hold for each data polarity with D from its real driver in mux24to4 and the clock through the block's buffer, and the serialiser bench takes every margin net of them. A falling input in rank 1 now needs 30 ps of setup at slow and 36 ps at slow_cold. In the clean-clone CI of 4ed9a55 (mux4 and pulsegen extracted) the serialiser bench's least net margin was 120.2, 81.5, 95.0 and 82.8 ps at tt, slow, fast and slow_cold, against the 50 ps of row serialiser_margin.
   * - 46
     - No row judges the serialiser or the word clock. ``benches/mux24to4_tb.sp`` and ``benches/wclkgen_tb.sp`` run only under ``make blocks``, and the README's margin table comes from two development runs at tt, slow and fast. wclkgen's bench counts select lines only from the second cycle, which hides several lines high together in the first window after an illegal state.
     - moderate
     - Both benches run in the sign-off at every lane corner, with their failures and margins as rows. The first window after an illegal state is expected and stated.
     - Closed. ``benches/serialiser.py`` (failures and margin_ps) and ``benches/wclkgen.py`` (failures) run in the sign-off at the four lane corners as rows serialiser_failures, serialiser_margin and wclkgen_failures. The wclkgen bench expects the first window after an illegal state, with several select lines high, and states it. It found six wrong windows at a rate change, and wclkgen now takes the new rate only at a word boundary (``doc/failures.rst``). In the clean-clone CI of 4ed9a55 both benches gave 0 failures at all four corners.
   * - 47
     - The model's far end and the transistors start from different histories. The transistor deck starts at 0 V and holds the idle word from t = 0. Model.far_end holds the first PRBS symbol's level for all time before bit 0 (code 13 against an idle 6 or 7 at 3 Gb/s), and the 14 dB tail beyond 40 UI still holds 15 % of the main cursor. On the same history the model gives 154.2 mV by 0.68 UI at tt and 134.1 mV by 0.63 UI at slow, against the transistors' 155.7 mV by 0.69 UI and 129.7 mV by 0.62 UI. The printed width gap of 8 to 11 % is the bench's, not the model's.
     - moderate
     - The model starts from the deck's history, with the idle word from 0 V for the same lead.
     - Open. Rows model_agreement and model_agreement3g, with the width error printed beside them, are to cover it.
   * - 48
     - Training reads the transmitter's pads and the channel's known delay, and a receiver has neither. ``benches/lane3g.py`` starts the far-end record at the first edge found on v(txp) − v(txn) plus the channel's phase delay. Started instead at the bench's first window with a delay search over 0 to 64 UI, the estimate on the 2 Gb/s FFE-off record gave the same main cursor (358.8 against 358.7 mV) and taps within the 1/16 UI phase grid.
     - moderate
     - The record starts at the bench's own first window, and the delay is found from the far end alone.
     - Open. Rows prbs3g, eye3g_height and eye3g_width are to cover it.
   * - 49
     - The ramp's bits still bypass the logic, and its far end drops the slot timing. ``model/jurtex/ramp.py`` sends prbs.prbs31 through the Python FFE. Verilator builds the symbol-stream bench in 22 CPU s and runs 125,064 words in 0.6 s, equal to Icarus on the first 2,000 words, where Icarus takes 81 CPU min. The ramp calls far_end without the symbols, so the run-length terms (+14 to +17 ps at 2 Gb/s) are lost. On 20,000 bits of PRBS31 at tt its eye is 187.8 mV by 0.656 UI, where the lane's model gives 178.2 mV by 0.594 UI. The assumed 2 ps rms of jitter is below the slot fit's own residual (2.2 to 2.5 ps at 2 Gb/s and 4.5 to 5.0 ps at 3 Gb/s).
     - moderate
     - The ramp takes its sym words from the RTL in Verilator, at first planned as one dump a rate for all corners (changed by case 57), checked against the Python reference on a sample. The ramp's far end takes the symbols, and the slot fit's residual is printed beside the assumed jitter until jitter comes from the blocks.
     - Partly built. ``make all`` builds the logic's PRBS31 and 8-tap FFE in Verilator (``build/rampwords``), and each model bench runs it in its own folder for the ramp's words and compares them word for word with the Python reference (``tests/test_rampwords.py``, ``tests/test_ramp.py``). Rows ramp_errors, ramp_bits and ramp_impedance judge the ramp. Open are the ramp's far end, which still leaves out the symbols' run-length timing, and the slot fit's residual beside the assumed jitter.
   * - 50
     - Benches share results through a cache, which the project's rules forbid. reuse_or_run in ``model/jurtex/spice.py`` copies one bench's deck outputs into another bench's folder by a content key and reports 0 CPU s. In the CI the lane at tt reused lane3g's leg deck, lane and lane3g at tt and fast reused the slow corner's channel, and ``build/decks`` outlives a sign-off run. A key that misses an input, such as the d_cosim RTL or a Python parameter, would let a planted fault reuse an unpatched result.
     - serious
     - No cache. Each bench runs its own decks in its own folder, and time is won by the structure of the benches, not by copying.
     - Closed. spice.reuse_or_run, the deck key and ``build/decks`` are gone with their tests, and every bench runs its own decks in its own folder. The lanes and the model bench run their own four-stream slot decks, and each lane its own block benches. The lane-sized turns of case 54 are a lock, not a result, and hold no output.
   * - 51
     - A missing block is replaced by an ideal one. ``model/jurtex/blocks.py`` takes the replica as 15 driver legs when the netlists hold no replica cell, and the comparator's offset as 0 when they hold no comparator cell. The tt row of the launch table is never checked against the routed logic, and the table names a machine-local run of an uncommitted flow variant.
     - moderate
     - A missing cell or table row fails the bench. The table is generated by a committed command from the flow's own build and checked at every corner.
     - Open. Tests of a missing cell and the flow bench's check of the table are to cover it.
   * - 52
     - Documents mix runs and read as progress notes. The README's lane rows come from a CI that had not finished, beside rows of an earlier one, and model_agreement and eye18 differ between the README and ``doc/results.rst``. The datasheet says that the lane is not signed off at 3 Gb/s, and the crossing table lists mux16to4. CPU seconds a bit moved from 4.60 to 2.16 between two runs of the same deck with the same 8,275 accepted time points. ``make signoff`` runs only the lane's configuration, PDK_ROOT falls back to a fixed path, and ``signoff/pending`` lacks the unmet CPU aim, the ramp's bits and the uncommitted plots.
     - minor
     - One named, complete CI run stands behind every table, and history goes in ``doc/failures.rst``. CPU is given as time points a bit, with CPU s on a stated load. ``make signoff`` runs every configuration, PDK_ROOT is required outside CI, and every unmet figure is in ``signoff/pending``.
     - Open. A reading of the documents is to cover it.
   * - 53
     - The 127-bit eye sees each PRBS7 pattern in one slot only. 127 is 3 modulo 4, so each pattern meets one stream once. On the model over 508 bits the 3 Gb/s eye is 149.8 mV by 0.66 UI at tt and 128.9 mV by 0.58 UI at slow, so the width margin at slow is about 0.03 UI, not 0.07 UI.
     - minor
     - The rows stay defined on 127 bits. The model prints its eye over four PRBS7 periods beside each 127-bit row at both rates.
     - Open. The printed figures are to cover it.
   * - 54
     - The fourth corner can exhaust the CI machine's memory. Four 2 Gb/s lane jobs each run two stock-build ngspice processes of about 2.6 GB (21 GB in all), beside the flow (2 to 3 GB), the driver (1.9 GB) and mux4's sign-off (1.4 GB), on 23 GB. The CI of e188940 left only 2,794 MB free with three corners.
     - serious
     - At most six lane-sized processes run at once. A 2 Gb/s lane runs its second mode beside the first only where the memory allows, and says which it did.
     - Closed. A lane, slot or serialiser deck (2 to 2.9 GB) waits for one of five machine-wide turns (``model/jurtex/spice.py``), the 3 Gb/s lane's runs first, so no more than five run at once in any number of sign-offs. The 2 Gb/s lane starts both modes and its slot run side by side and prints whether its modes overlapped (side by side at tt, slow and fast and in series at slow_cold in the clean-clone CI of 4ed9a55, whose least available memory was 6,620 MB). ``.ci/run`` logs the least available memory.
   * - 55
     - The plan undercounted the CI's time. The CI of e188940 used 250 CPU min in 54 min with about 4.7 cores busy, as memory holds the lane at four jobs. slow_cold adds lane chains of about 1,000 and 1,600 s, the model benches lose the cached slot decks (260 to 556 CPU s each), the serialiser and wclkgen add eight runs, and the replica fault reruns the whole model bench at three corners. That comes to about 75 to 95 min.
     - serious
     - The ramp's impedance and the lock time come from a model bench without slot decks, lane3g runs its slot and edge decks beside its training run, the longest chains start first, and each bit takes fewer time points. That gives about 50 to 60 min.
     - Closed for landing, with the hour open. The model bench prints the lock time and the ramp's resistance from block benches without slot timing while its slot runs go beside the logic, lane3g runs its slot run beside its training and 8-tap runs, the 3 Gb/s lane's runs take the lane-sized turns first, and each lane run prints its time points a bit. The replica fault is judged on the driver bench's impedance_mismatch row, which calibrates on the transistor replica in under a minute a run, so the three faults took 4 minutes. The clean-clone CI of 4ed9a55 took 4,323 s and 409 CPU minutes on 8 cores, against 6,720 s for 83cb122 with fewer rows; the 60 minutes are listed in ``signoff/pending`` under ci_wall_time with where the time goes.
   * - 56
     - The CPU comparison set two ngspice builds side by side. The 0.47 to 0.61 CPU s a bit came from the faster build that an interactive shell runs, and 2.2 to 2.7 from the CI's stock build. The stock build alone took 2.10 s a bit on the same 3 Gb/s deck, so the machine's load explains little of the gap.
     - moderate
     - Every CPU figure names its build and load, and budgets use the stock build.
     - Partly built. Every CPU figure in the README names the stock build and the CI's load (6.7 on average in the clean-clone CI of 4ed9a55, which ``.ci/run`` now logs), and each lane run prints accepted and rejected time points a bit (about 40 at 2 Gb/s and 52 to 54 at 3 Gb/s). The 1.5 s aim is still missed at 1.77 to 2.75 CPU s a bit and stays in ``signoff/pending`` under lane_cpu_per_bit.
   * - 57
     - One Verilator run for all corners would share results. The sign-off runs the model bench once a corner in its own folder, and the 3 Gb/s words depend on the taps trained at each corner, so a shared run needs the cache that case 50 removes.
     - moderate
     - ``make all`` builds the Verilator bench, and each model bench runs it with its own taps.
     - Built. ``make all`` builds the Verilator bench, and each model bench runs it itself. Rows ramp_errors and ramp_bits judge the ramp.
