Design failures
===============

Each entry is a failure met while designing the lane, with its cause and its fix. The title says whether the entry is closed, with its fix in the design, or still open.

Channel ladder far from 50 Ω (closed)
   A physical RLGC ladder that held the whole line's loss in about 150 ps was far from 50 Ω at 1 GHz and missed the loss by more than 1 dB. Concentrated series resistance was comparable to ωL. Each section is now fitted to the exact T equivalent of its share of the line with the delay taken out.

Channel fit forced L and C to zero (closed)
   The fit drove the ladder's own inductance and capacitance to zero, the pulse response was 3 % off, and the section targets were not passive at 10 GHz. The delay taken out was the one at infinite frequency, which left about 230 ps of dielectric and internal-inductance dispersion in the ladder. The phase delay at 10 GHz is now taken out and the fit is weighted by the size of S21.

False pre-cursor from a constant loss tangent (closed)
   The FFE-off swing came out 0.95 Vppd with a constant loss tangent against 1.07 Vppd with a causal model of the same line. The non-causal model gives a pre-cursor about 2.5 times the real one. The laminate is now a Djordjevic-Sarkar model.

Leg resistance 15 to 24 times off (closed)
   Inside a subcircuit, a device's own multiplier is replaced by the parent instance's, and is lost even when the parent has m = 1. The streams instantiate each segment with m = 2^k, so every device in a leaf cell keeps mult = 1 and finger ratios come from widths.

Transistor bin picked by total width (closed)
   An nfet of W = 4 µm in four fingers had three times the on-resistance at 105 °C, and W = 6 µm in four fingers stopped ngspice at the fast corner. ngspice picks the model bin by total width while the model works on the finger width, so a finger outside that bin extrapolates. Finger counts are now chosen so that W and W/nf fall in the same bin.

Slow rising edge of the pull-down trim gates (closed)
   The NOR gates that drive the pull-down trim switches rose in 57 to 65 ps because their static PMOS was the size of the data PMOS in series with it. The static PMOS is now four times larger.

Minutes of netlist expansion in the lane (closed)
   A lane of about 2,800 transistors spent 267 s expanding subcircuits before its first time step, because ngspice's expansion of the kit's binned transistor subcircuits grows with the square of their count. The lane bench runs ngspice in its HSPICE compatibility mode, which expands the same lane in about 20 s. An operating point of an inverter, a kit buffer and 15 legs came out identical in both modes.

Serialiser delay depended on the slot (closed)
   The delay from a pulse edge to s was 199, 233, 264 and 290 ps for slots 0 to 3. The lower a branch sat in the series stack of the summing NAND4, the more stack nodes the output had to charge. The NAND4 is now four parallel stacks with the inputs in rotated order, and the spread is under 1.5 ps.

Serialiser true and complement outputs 60 ps apart (closed)
   The s-to-sb skew reached 72 ps at the typical corner. A rising s and a falling sb are launched by different pulse edges, through the reset path and the discharge path, which were unbalanced, and a large inverter loaded the NAND4 output. A three-inverter buffer with skewed sizes now makes the discharge path about one pulse overlap slower than the reset path, and the skew is 6 ps.

Kit models that fail at the fast corner (closed)
   ngspice stopped at the fast corner with "Pclm is not positive" for nfet_01v8_lvt of W = 4 µm in two fingers, and with "u0 not positive" for nfet_01v8 of 5.5 to 7.5 µm in several fingers at −20 °C. These bins of the kit are broken at ff. The cells avoid those sizes, and every size in the serialiser and clock cells was run at all three corners.

Low-Vt PMOS with no model at minimum length (closed)
   pfet_01v8_lvt at L = 0.15 µm gave "could not find a valid modelname", because the kit's low-Vt PMOS starts at L = 0.35 µm, where it drives less per micron than the standard PMOS. The pulse generator uses the standard PMOS.

Word clock counting freely under reset (closed)
   wclkgen came up in state s2 with rst_n held low and then counted. One reset PMOS on the true slave node lost to the cross-coupled hold loop through the minimum pass gate. Both slave nodes are now reset, and the bench starts the flops in s2 so that reset has to pull them back to s0.

Select windows late for the first retiming rank (closed)
   The first wclkgen gave select delays of 450 to 690 ps at the typical corner, beyond the 400 ps that keeps the AND-OR outputs settled before the first rank samples them on ck180. A lane run with slower select windows lost every first group of four. The slave NOR drove the whole decode and the ckr0 edge was about 100 ps. A dual-rail slave, ck0 on the pass gates directly and a stronger ckr0 driver bring the delay to 221 to 273 ps.

FFE adders rebuilt as carry chains (closed)
   The first FFE, three pipeline stages of ordinary adders, took 13.9 ns for one stage against the 8 ns word. The estimate was a Yosys synthesis on sky130hd's ss, 1.60 V, 100 °C Liberty file, with ABC, timed by OpenSTA with no wires and an ideal clock. ABC turns a prefix adder back into a chain of majority gates, 0.65 to 0.86 ns a bit there. The FFE now reduces its eight products and the offset in a carry-save tree and splits the final addition over two of its four stages. In the same estimate with the flow's Kogge-Stone adder map and ABC speed script, the longest path of jurtex_logic is 6.1 ns.

Tap offset sum in the register write path (closed)
   The sum of the taps in use went from the tap registers to the offset register in one word, 7.7 ns at the same corner. The sum is now made in two halves a word apart, and the taps follow it through a second register so that both reach the tree on the same edge.

Clock cells with fingers outside their model bin (closed)
   67 transistors of clkbuf, wclkgen, codereg, pulsegen and mux4 had W and W/nf in different model bins, for example an NMOS of W = 13 µm in four fingers, so ngspice ran each finger on the bin of the whole width. Those devices now have one finger, or as many as keep every finger at 7 µm or more, and a test lists every leaf device whose W and W/nf fall in different bins.

Block benches that could not fail (closed)
   A failed measure kept its previous value, the serialiser bench started its timing margins at 1 s, and the block target never read a failure count, so a retiming rank that never switched printed 1e12 ps and passed. The serialiser benches also drove mux4 and mux16to4 from ideally timed sources and kit buffers. Every measure now starts from a failing value, a missing crossing counts as a failure, every bench prints its failure count, and mux4 and mux16to4 are driven and loaded by the lane's own clock buffer, word clock generator, pulse generators, predrivers and legs.

Logic bench cases after the first ran with no clock (closed)
   The first logic bench ran its calibration cases one after another in one simulation, and every case after the first failed at once. cocotb 2 ends every task that a test started when that test ends, the word clock, the comparator model and the monitors included. Each case now starts its own clock, comparator and monitors, and the monitors check code changes against that clock's own edges.

Model driver edge fitted as a raised cosine (closed)
   The model first fitted a raised-cosine source edge to the pad waveform of the driver edge bench, and missed it by 23 mV rms. The pad crosses the middle fast and then creeps to its final level over about 150 ps, as the predriver finishes turning the switches on. The model now divides the pad transfer out of the pad slope measured on the bench, which leaves 6 mV rms.

Model tables with a lost line at the fast corner (closed)
   The model's leg bench failed at the fast corner with one table entry missing. ngspice wrote a kit model warning on stderr in the middle of an echoed table line, and the bench read stdout and stderr from one file. The model's benches now keep ngspice's messages in a file of their own.

Comparator decided a 20 mV input the wrong way (closed)
   The first StrongARM decided inp below inn with inp 20 mV above, once its input sat behind the 1 kΩ sense mux. When the clock rose, the collapse of the tail node kicked 72 mV onto inp through the input pair's gate capacitance, while the reference held still on its decoupling. Every ohm of sense path then added about 34 µV of offset. The tail device is now 0.5 µm wide, so the kick is spread over a longer integration, each input carries a 2 pF MIM capacitor, and the mux gates are five times wider. Behind a copy of the mux gates the offset is 1.1 to 1.4 mV at the five corners, against 15 mV that 1.7 Ω of R_pu allows.

Comparator trip point moved with the last decision (closed)
   With the set-reset NAND pair on the latch nodes, the trip point after a decision of 1 sat apart from the one after a 0. Each NAND's input capacitance depends on whether its other input holds its lower NMOS on, so the two latch nodes carried different loads. Each latch node now drives an inverter first, and the hysteresis is under 0.01 mV.

Sense mux of 1.7 kΩ at mid-supply (closed)
   A transmission gate of 4 and 8 µm measured 1.7 kΩ at 0.9 V with tt devices and 5.6 kΩ with ss devices at 1.71 V and −20 °C, because neither device has much overdrive at mid-supply. Behind the comparator's input capacitors the sense node would take about 90 ns to settle within 0.5 mV, beyond the 40 ns from a code change to the strobe. The gates are now 20 and 40 µm wide.

Logic stream started on the reset mode's idle words (closed)
   The lane bench takes PRBS7's first word as the first word of the FFE-off stream that is not all zeros. The logic leaves reset in 8-tap mode, so the words dumped before the mode write took effect carried the 8-tap idle pattern, and the stream was taken six words early. The stream testbench now waits eight words after the mode write before it selects PRBS7, and a test compares the stream with the FFE reference from the word before PRBS7's first.

Pad paths 22 ps apart at the slow corner (closed)
   The rising pad crossed mid-swing 20 to 24 ps after the falling one at the slow corner while the two matched within 3 ps at the typical corner. The rising path passes NMOS, PMOS and NMOS pull stages and then the leg's PMOS, the falling path the complements. The input inverter ran at a fanout of 9 and the last stage at 1.5, so the NMOS-driven and PMOS-driven delays of the two paths were unequal and drifted apart as the strength ratio of the two devices moved with the corner. The stages are now sized over the three corners and four crossed corners so that those delays stay matched, which makes the second stage the slowest and puts the last stage at a fanout of about 4.6.

Predriver skew moved with the trim code (closed)
   Trim gates sized for speed crossed 7 to 30 ps away from gf, early on the falling pad and late on the rising one, and the skew moved from −2 ps at code 7 to +7 ps at code 15 at the typical corner (+15 ps with ss devices at 1.71 V and −20 °C). The NAND and NOR trim gates are now sized to cross with gf in both directions, and codes 0, 7 and 15 give skews within 2.5 ps of each other at the typical corner.

Replica and driver legs drawing the same mismatch (closed)
   The calibration deck and the driver deck include the same corner header, so with one seed ngspice hands out the same sequence of mismatch draws in instance order, and the driver's first legs could take the replica's draws. A second `.option seed` after the header is ignored with a warning, because the first one wins. The driver deck now sets its own fixed seed, offset from the sample's, ahead of the header, and a run of three legs confirmed that each leg draws its own values.

Calibration run slowed by the co-simulation (closed)
   d_cosim places every logic output 1 ns after its clock edge unless told otherwise, and ngspice cuts the truncation tolerance to 1 whenever an XSPICE part is present. With that tolerance the calibration took about 3,550 time points to lock. The logic's outputs now have an explicit 100 ps delay and the bridges explicit edges, and `set xtrtol=7` restores the usual tolerance, which locks in about 2,100 time points.

Driver operating points that would not converge (closed)
   The 16 DAC levels as operating points from scratch took 71 Newton iterations each at the typical corner, fell back to source stepping at 105 °C, and needed gmin stepping on every point at −20 °C (95 CPU s at the fast corner). A DC sweep that flips one stream bit a step did no better. The inner nodes of the predrivers' stacks float when both devices are off, so every node is now tied to ground through 1 TΩ, and the data step through all 18 states in one transient, each state starting from the last one's solution.

Serialiser skew hidden by ideal pulses (closed)
   With its pulses from kit buffers the static mux4 showed 6 ps between s and sb at the typical corner. Driven by pulsegen through clkbuf, at the same corner and with the predrivers of segment 3 as its load, it shows 19.5 ps at tt, 29.9 ps at slow and 25.7 ps at fast in `make blocks`, so the static gate misses the 15 ps that mux4 must hold. mux4 is to be rebuilt in the NAND-and-cascode topology of the architecture's section "mux4 topology", and its bench keeps the real pulses. Closed by that redesign: the drawn NAND-and-cascode mux4 holds its skew row at five corners with pulses from pulsegen behind clkbuf.

Pad skew from the serialiser's rise and fall (closed)
   The lane bench (`python3 benches/lane.py --corner tt`, schematic) gave pad_skew_ps of 19.28 ps at tt, 23.78 ps at slow and 21.25 ps at fast against 15 ps, the rising pad crossing late. mux4's falling output is launched by the new pulse's rising edge and its rising output by the old pulse's falling edge, so with equal rise and fall delays its s/sb skew is the pulse overlap, which pulsegen behind clkbuf makes 18.6, 29.0 and 22.3 ps at tt, slow and fast and 12.3 ps at ss, 1.71 V, −20 °C. The first pull-down of each output buffer (M38 and M80, nfet_01v8_lvt) is now 1.05 µm instead of 1.5 µm, so that the falling output is about one overlap late. The overlap moves over the corners more than any delay does, so no single size centres every corner; this size balances the fast corner against ss at 1.71 V and −20 °C.

   Sizes were tried on a one-stream copy of mux4_tb over 24 bits (scratch runs, schematic). D is the mean s rise delay less the mean s fall delay, skew the largest distance between the s and sb mid-supply crossings, both in ps.

   ======================= ============= ============= ============= ================ ================
   Change (W in µm)        tt D / skew   slow          fast          ss 1.71 V −20 °C ff 1.71 V 105 °C
   ======================= ============= ============= ============= ================ ================
   none                    −0.4 / 18.9
   M39 9 → 5, M40 4 → 6    −66.1 / 49.1
   M39 9 → 7               −17.8 / 1.6   −21.9 / 7.4   −11.0 / 13.2
   M40 4 → 5.5             −14.8 / 4.6   −17.8 / 11.9  −8.9 / 14.4
   M42 16 → 14             −3.3 / 16.3   −4.4 / 25.3   −0.2 / 22.5
   M37 4 → 6               −20.6 / 3.0   −24.3 / 5.4   −12.4 / 11.3
   M41 40 → 48             −6.5 / 13.1   −8.4 / 21.1   −2.8 / 21.2
   M38 → nfet_01v8 1.5     −10.4 / 8.7   −12.5 / 17.1  −6.1 / 17.1
   M38 → nfet_01v8 1.0     −34.3 / 16.9  −47.4 / 18.9  −24.0 / 3.8
   M38 1.5 → 1.1           −17.1 / 1.7   −23.2 / 6.2   −10.7 / 12.7  −20.1 / 9.1
   M38 1.5 → 1.0           −23.0 / 5.9   −31.5 / 3.1   −14.4 / 10.2
   M38 1.5 → 1.05          −19.5 / 2.2   −27.1 / 2.7   −12.8 / 11.5  −23.2 / 13.0     −20.8 / 6.3
   ======================= ============= ============= ============= ================ ================

   Every change moves D at fast by only about 0.7 of its move at tt, while the overlap at fast is 1.2 times the one at tt, so the fast corner stays about 10 ps off centre whenever tt is centred.

   The whole mux4_tb (schematic) gave these largest s/sb skews over both streams, in ps, with 0 failures in every run. The 1.5 µm row is from `make blocks`; the 1.0 µm row from `python3 benches/blocks.py --folder build/mux4skew/C1 --jobs 3 --points tt slow fast slow_cold:ss:1.71:-20:high fast_hot:ff:1.71:105:low -- benches/mux4_tb.sp benches/predriver_tb.sp`; the 1.05 µm row from the same command with `--points fast tt slow` and then `--points slow_cold:ss:1.71:-20:high`, mux4_tb only. ff at 1.71 V and 105 °C was not run whole with 1.05 µm.

   ================ ====== ====== ====== ================ ================
   M38 and M80      tt     slow   fast   ss 1.71 V −20 °C ff 1.71 V 105 °C
   ================ ====== ====== ====== ================ ================
   1.5 µm           19.53  29.95  26.62
   1.0 µm           5.14   3.54   9.63   16.35            3.31
   1.05 µm          1.83   3.54   12.29  13.25
   ================ ====== ====== ====== ================ ================

   With 1.05 µm the lane bench gave pad_skew_ps = 4.29 at tt (`python3 benches/lane.py --corner tt`, schematic), with 0 bit errors in 127 bits, an eye of 216.4 mV by 0.680 UI and 23.88 pJ/bit. At slow (`python3 benches/lane.py --corner slow`) it gave pad_skew_ps = 7.40 with 0 bit errors, an eye of 206.3 mV by 0.710 UI and 22.58 pJ/bit. The fast lane was not run. predriver_tb (`python3 benches/blocks.py --folder build/mux4skew/final --jobs 1 --points tt slow fast -- benches/predriver_tb.sp`) still gives 0 failures at tt, slow and fast (predriver and leg skew 2.8, 6.96 and 4.47 ps), but its own s/sb and pad skew figures rose to 24.1 and 26.8 ps at tt: its pulsegen is fed by kit buf_4 cells instead of clkbuf, and those pulses overlap by only a few ps, so there the new offset is not cancelled. With 1.0 µm at ss, 1.71 V, −20 °C predriver_tb counted 1 failure, the predriver's own skew of 8.05 ps against 8 ps, where `make crossings` had given 8.61 ps with 1.5 µm.

mux4 load resistors extracted as generic poly (closed)
   LVS of the drawn mux4 found res_generic_po in the layout where the schematic has res_high_po. The GDS had been written after Magic's full DRC check, which switches the CIF output style, and that style writes no RPM layer (86/20). layout/mux4.tcl now sets the gdsii output style and writes the GDS before it runs the DRC check.

mux4 rows with shorts between local tracks (closed)
   The first drawn mux4 shorted vbp to rp and vtail to rd. Each pair shared one track of the axis channel, and the riser of vbp and vtail sat at the left end of the row while their devices sat to the right of the reference stack, so the two tracks overlapped. The bias devices now come first in the axis row with their risers beside them, and rd has a track of its own.

mux4 ring ties and wells (closed)
   Magic's full rules flagged 140 metal 1 spacing errors at the guard rings and an nwell overlapping a resistor's pwell. A tie wire that began at the corner of a generated ring left a notch against the ring's own metal, and rings of unlike type were 0.5 µm apart. Tie wires now start inside the ring's metal, unlike rings are 1.0 µm apart, and PMOS groups either share a well or stand 1.8 µm apart.

Pulse overlap that followed the clock buffer's rise and fall (closed)
   With every NMOS of the landed pulse generator at regular Vt, the overlap bench (the decks that `signoff sim signoff/pulsegen.toml pulsegen --schematic` writes, run in ngspice with that generator swapped in, the old static mux4 as load) gave 18.8 ps at ss, 1.71 V, −20 °C and 36.2 ps at slow. Each pulse ended on one phase's rising edge and the next began on the complementary phase's falling edge, so the clock buffer's rise-to-fall difference entered the overlap whole: ckp90 rose 5.6 ps after ckp270 fell at slow and 7.6 ps before it at ss, 1.71 V, −20 °C. Each pulse is now ck(90i) and not ck(90i+90), made by a NAND of its own phase and a local inverter of the next, so one rising edge of one clock net ends a pulse and starts the next. The overlap is the local inverter's delay less the NAND stack's fall, 16.8 to 22.5 ps over the five corners on the schematic with the new mux4's inputs as load.

Restoring stage of mux4 too slow with two mirror-load amplifiers (closed)
   The NAND-and-cascode mux4 first had a preamplifier with PMOS diode loads followed by two five-transistor amplifiers crosswise. At about 50 µA each the amplifiers slewed their outputs in about 200 ps, the delay from the pulse edge to s reached 400 to 460 ps at the typical corner, and the skew bench (benches/mux4_skew.sp, schematic, scratch runs) counted 29 to 31 failures. The amplifiers are now two crosswise current mirrors fed from the preamplifier's diodes, which push and pull ot and ob at twice the branch current with one stage less.

mux4 preamplifier swing with a strong cross-coupled pair (closed)
   A cross-coupled PMOS pair at half the diode width pulled the idle side of the preamplifier to VDD, so each edge had to swing about 1 V with the pair's current and the skew bench failed at the typical corner (38 failures, schematic). The cross-coupled pair is now a third of the diode, which keeps the gain without hysteresis.

mux4 skew that depended on the data (closed)
   With the idle diode of the preamplifier in weak inversion, its mirrors answered a rising and a falling input differently, and the s/sb skew of single edges spread over 6 to 8 ps at the typical corner, depending on the bits before. A small bleed current from vtail now keeps the idle diode on, and the spread over the 21 data edges of the skew bench is 1.2 ps at tt, 3.4 ps at slow and 0.9 ps at fast (schematic).

mux4 skew that moved with the corner (closed)
   The relative strength of the PMOS and NMOS devices changes between the slow corner (ss, 1.71 V, 105 °C) and the fast one, and each inverter stage adds its own share of skew. The largest s/sb skew of the skew bench (schematic, scratch runs at each corner) was, in ps:

   ======================================================= ====== ====== ======
   Chain after the preamplifier                            tt     slow   fast
   ======================================================= ====== ====== ======
   mirrors, inverters, outputs, no latch                   13.6   40.4   4.4
   the same with a latch of 0.42 µm devices on yt and yb   6.3    26.1   0.8
   the same with a latch of 2 µm and 1.4 µm devices        2.9    10.0   3.5
   one more inverter stage, latch on its input             7.5    1.7    16.6
   latch of 2 µm and 1.4 µm, output PMOS 9.5 µm            0.55   7.09   1.32
   latch of 2 µm and 1.4 µm, output PMOS 10 µm             2.88   4.59   1.44
   latch of 2 µm and 1.4 µm, output PMOS 10.5 µm           4.74   2.19   3.29
   latch of 2 µm and 1.4 µm, output PMOS 10.25 µm          3.92   3.36   2.40
   ======================================================= ====== ====== ======

   The design keeps three stages after the preamplifier with the stronger latch, and output PMOS of 10.25 µm against 4.5 µm NMOS, which centres the skew between the slow and fast corners. `signoff sim signoff/mux4.toml mux4 --schematic` then gives 3.92, 3.39, 2.79, 4.03 and 6.41 ps at tt, slow, fast, slow_cold and fast_hot.

mux4 skew bench that sampled levels too early (closed)
   The first skew bench read the settled levels 480 ps after the pulse edge, but the new mux4's latency is 430 to 460 ps at the slow corner, so it read mid-edge and counted 21 failures there. It also took a small undershoot below 0 V for a missing measurement. The bench now reads each bit over a window that follows the measured latency and starts its measurements from out-of-range values. mux4_tb checks its levels the same way.

Drawn pulse generator with 40 ps of overlap (closed)
   The first drawn pulse generator gave 26.6 to 40.1 ps of overlap on its extracted netlist (`signoff run signoff/pulsegen.toml`), against 16.8 to 22.5 ps on the schematic, and failed at ss, 1.71 V, −20 °C. Extraction added 11.5 fF to each endb node and 15.7 fF to each nand node, 3.8 fF of it between the two: their metal 3 risers stood side by side over the block's height and their metal 2 tracks were neighbours, and the two nodes switch in opposite directions at the end of a pulse. The risers now stand over the columns two columns apart, a rail lies between the endb and nand tracks, and the tracks are 0.5 µm apart, which leaves 8.6 fF on endb, 12.1 fF on nand and 0.7 fF between them. The stack NMOS went from 2.5 to 2.35 µm to centre the drawn block, which then gives 18.1 to 25.6 ps over the five corners extracted and 14.3 to 18.1 ps on the schematic.

mux4 tail drawn in fingers (closed)
   With the input pair's tail (W = 12 µm, one finger in the schematic) drawn as four fingers of 3 µm, the extracted mux4 ran at a tail node 85 mV higher than the schematic at tt and its preamplifier was slower. The extracted netlist simulates each finger in the 3 µm model bin, which passes less current than the 12 µm bin. The tail is now drawn as one 12 µm finger, as the schematic has it.

mux4 a UI slower once drawn (closed)
   The first drawn mux4 gave skew_ps = 1000 with 41 failures at tt on its extracted netlist (`signoff sim signoff/mux4.toml mux4 --corner tt`), because the latency from a pulse edge to the s/sb crossing grew from 343 ps (schematic) to 549 ps and the bench timed the previous bit. Magic extracted 11 to 13 fF of wiring on xs, xsb, da, db, yt and yb: the restoring stage shared the units' rows and channels, so every net between the halves ran across both axis channels and the axis row. The restoring stage is now a block of its own whose first rows face each other across a core channel, the input devices take xs straight from the middle channel, the tail sits on the axis with its drain in the core, wires run at minimum width, and quiet tracks separate the two sides' nets. The wiring came down to 9.5 fF on xs, da and db and 10 fF on yt and yb, and the extracted skew is 5.82 ps at tt, 13.5 ps at slow and 6.55 ps at fast (`signoff sim` on the extracted netlist at each corner, with the skew bench that searches each edge around the measured latency, run from a copy without a block that the committed bench repeats). At slow_cold the first edge is still lost: the c wires' charge makes vcas sag by 50 mV, the units' current falls and xs swings 0.33 V instead of 0.49 V.

Drawn mux4 slower than a UI with its wiring (closed)
   The first layouts of the new mux4 passed DRC and LVS, but the extracted netlist added 10 to 13 fF of wiring to each of xs, xsb, da, db, yt and yb, and the skew bench (`signoff run -j 3 signoff/mux4.toml`, extracted) lost edges at slow and slow_cold: the latency from the pulse edge to s grew from 330 to 540-660 ps at tt and 690-840 ps at slow. Scratch runs of the schematic with those loads added as capacitors gave 3.04, 6.60 and 3.39 ps at tt, slow and fast with half of them and 3.21, 4.80 and 2.65 ps with 30 %, so the restoring stage is drawn as a compact block with those nets short. The bench now searches each edge around the latency of the first one, because a drawn mux4 may be slower than a UI.

mux4 cascode gates late at ss, 1.71 V and -20 °C (closed)
   With half of the first layout's wiring, the skew bench lost every edge at slow_cold. The reset PMOS that returns c[i] to vcas has its source at about 1.13 V and its well at VDD, so at that corner its gate drive is barely above its threshold, c[i] climbed at about 1 V/ns, and each unit started with its cascode half off. The reset PMOS is now 3 µm instead of 1 µm, and the same scratch run gives 10.98 ps there. `signoff sim signoff/mux4.toml mux4 --schematic` gives 3.68, 4.64, 2.68, 5.12 and 6.25 ps at tt, slow, fast, slow_cold and fast_hot.

mux4 skew at the slow corners on the drawn block (closed)
   On the layout with the 3 µm reset PMOS, `signoff run -j 3 signoff/mux4.toml` (extracted) gave 2.96, 31.94, 5.37, 17.18 and 5.85 ps at tt, slow, fast, slow_cold and fast_hot, with 2 failures at slow, and its wiring was still about 80 % of the first layout's. With that wiring on the schematic (scratch runs), more current in the preamplifier, mirrors and inverters alone fixed slow but left slow_cold at 39 to 46 ps, where the preamplifier's outputs sat near its tail node. The restoring stage now runs at more current with a wider preamplifier load: input pair 1 µm, diodes 3 µm, cross-coupled pair 0.9 µm, tail 18 µm, bleeds 3 µm, mirror copies 3 µm and 1.5 µm, push 6 µm, pull 3 µm, inverters 6 µm and 3 µm, and output PMOS 10.9 µm. The scratch runs with 80 % of the first layout's wiring give 7.31, 12.02, 7.51, 8.26 and 5.91 ps, and `signoff sim signoff/mux4.toml mux4 --schematic` gives 7.50, 2.17, 7.04, 8.66 and 8.40 ps, so the 15 ps row holds and the 5 ps design target is missed at tt and fast. mux4 draws 0.92 mA at tt instead of 0.74 mA.

Late mux4 edges after long runs at the slow corner (open)
   On the drawn mux4 (`signoff run -j 3 signoff/mux4.toml`, extracted) an edge that follows a run of four or more like bits arrives up to 124 ps later than one after a single bit at slow (latency 599 to 723 ps), and the skew bench counts one bit whose level is 1.526 V at the start of its window against 1.539 V. Bleeds of 5 µm in place of 3 µm, in a scratch run with 90 % of the first layout's wiring on the schematic, cut the spread from 107 to 95 ps but raised the skew at slow_cold to 23.45 ps, so that change was not kept. The lane's errors that this spread caused are gone (see the entries below), but the spread itself stays open: it is now mux4's locked spread row at 3 Gb/s, which waits for a restoring stage without memory.

FFE-off bit error in the lane with the new mux4 (closed)
   The lane bench at tt (`python3 benches/lane.py` with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP pointing at a folder of its own and at every leaf's netlist) gave, with the new mux4 as a schematic, 0 errors in 127 bits in 8-tap mode (eye 208.9 mV by 0.64 UI, pad skew 7.68 ps, 25.63 pJ/bit) but 1 error in 127 bits with the FFE off (eye 23.3 mV by 0 UI). With the extracted mux4 of the drawn layout it gave 0 errors and 207.2 mV by 0.67 UI in 8-tap mode, 1 error with the FFE off (eye -15.3 mV), pad skew 11.03 ps and 25.66 pJ/bit. The static gate had given 0 errors with a 59.9 mV FFE-off eye. The likely cause is mux4's data-dependent latency: an edge after a run of like bits leaves up to 48 ps later than one after a single bit at slow on the schematic (mux4_tb) and up to 124 ps later on the drawn block, and with the FFE off all four streams switch together after long runs. It is most probably the idle preamplifier diode, which settles slowly on its bleed current. Closed: with the wider diode loads and the shorter reference resistor of the entry on edges after long runs from the preamplifier, the lane on the extracted mux4 and pulsegen has 0 errors in both modes at tt, slow and fast (clean-clone CI of 48a1e1d).

Late mux4 edges after long runs, and the feedback resistors (open)
   The skew bench now prints spread_ps, the latest minus the earliest latency from a pulse edge to the s/sb crossing over its data edges. Probing the schematic with the drawn block's extracted wiring capacitors at slow showed that nda never drops into subthreshold (it idles at 0.77 to 0.84 V, since the bleed keeps MMA on), so a standing current into nda was not the cure: a 1 µm by 0.5 µm PMOS on vbp into nda and ndb raised the spread from 131 to 147 ps and gave 7 failures. The memory sat in ot and ob, which at slow did not finish their rail-to-rail swing within a bit (1.2 V after one bit against 1.63 V after a long run), and to a lesser part in the idle diode's node, which creeps from 0.95 to 0.99 V over a run. Wider mirror outputs, a smaller cross-coupled pair, wider bleeds, a weaker latch, a resistor between ot and ob or between da and db each cut the spread at slow by at most a third, pushed the skew over 15 ps, or broke slow_cold. A 0.35 µm by 5 µm kit resistor (about 5.9 kΩ at tt) from each inverter's output back to its input (yt to ot, yb to ob) holds ot and ob near the inverter's threshold, and `signoff run -j 3 --out build/mux4memory/run signoff/mux4.toml` on the drawn block (extracted) ends SIGNOFF PASS with spread 26.5, 45.0, 15.6, 25.0 and 39.1 ps and skew 10.89, 4.64, 5.07, 10.82 and 7.67 ps at tt, slow, fast, slow_cold and fast_hot (0 failures; before, spread was 39.5, 114.1, 22.5, 40.9 and 58.8 ps). mux4 draws 1.16 mA at tt instead of 0.93 mA. The 25 ps aim is still missed at tt, slow and fast_hot, where the idle diode's creep is what remains; the lane with this mux4 was not run here. Open under mux4's spread row at 3 Gb/s.

FFE-off errors at slow in the lane on the drawn mux4 (closed)
   `signoff sim signoff/jurtex.toml lane` with the drawn mux4 and pulsegen extracted in all four streams: with the restoring stage resized for the drawn block (layout 0c5a025), FFE off had 2 errors in 127 bits at tt and 10 at slow, and the 8-tap eye at slow was 152.1 mV by 0.53 UI; with its inverters turned to shorten ot (850aefb), 1 at tt and 8 at slow, 159.2 mV by 0.53 UI. With the feedback resistors across the ot and ob inverters, the CI run of d89d3b3 gave 0 errors at tt and fast and 3 at slow (FFE-off eye 27.0, −22.6 and 56.1 mV), and the 8-tap eye at slow is back to 190.9 mV by 0.66 UI. The cause is mux4's delay after a long run of equal bits (45 ps of spread at slow in its bench), which the FFE-off stream, whose four streams carry the same bit, sees at every run. Closed by the wider diode loads and the shorter reference resistor of the next entry: 0 errors in both modes at tt, slow and fast (clean-clone CI of 48a1e1d).

Edges after long runs from the preamplifier and the summing node of mux4 (open)
   The skew bench on the schematic with the drawn block's extracted wiring added as capacitors (scratch runs at slow) timed each stage's crossing: of the 44 ps spread, 14 ps sat at xs/xsb and 20 ps more in the preamplifier. On the idle side the cross-coupled PMOS, not the diode, carries most of the bleed current, so the diode runs starved, and the loop through both cross devices lets the idle node creep over a run. A kit resistor across each diode (6 to 20 kΩ) only starved the diode further and gave 76 ps or lost bits. More bleed, a smaller cross-coupled pair, a longer input pair, a larger tail, or a resistor between da and db each cut 2 to 14 ps at slow, but each lost bits at ss, 1.71 V, −20 °C or pushed the skew over 15 ps. At xs the swing before an edge is 0.255 or 0.335 V, depending on whether the bit three slots back matches the last one: as each cascode gate recovers, the unit's discharged inner node recharges through the cascode from the summing node it drove. Two changes were kept. With diode loads of 4.5 µm in place of 3 µm (dfc7774), `signoff run -j 2 --out build/mux4spread/run signoff/mux4.toml` (extracted) gives a spread of 22.5, 34.9, 13.4, 23.8 and 28.2 ps at tt, slow, fast, slow_cold and fast_hot (it was 26.5, 45.0, 15.6, 25.0 and 39.1). With it, `signoff sim signoff/jurtex.toml lane --corner slow` gave 2 FFE-off errors in 127 bits (FFE-off eye −1.83 mV), and at tt 0 errors, a 37.8 mV FFE-off eye and 10.32 ps pad skew. A reference resistor of 8 µm in place of 11 µm (f764090) raises vcas and every current taken from it. The extracted spread is then 19.4, 28.5, 11.1, 26.4 and 23.9 ps, the skew 10.21, 4.00, 3.46, 10.72 and 6.31 ps, and mux4 draws 1.21 mA at tt. In the lane at slow (extracted mux4 and pulsegen) that gives 0 errors in both modes, a 9.92 mV FFE-off eye, 195.4 mV by 0.68 UI with 8 taps, 12.61 ps pad skew and 25.03 pJ/bit. At tt it gives 0 errors, a 41.74 mV FFE-off eye, 210.5 mV by 0.68 UI, 12.49 ps pad skew and 27.42 pJ/bit, and at fast 0 errors, a 69.58 mV FFE-off eye, 223.9 mV by 0.68 UI, 8.50 ps pad skew and 30.28 pJ/bit (the energy row is judged at tt only). The 25 ps aim is still missed at slow and slow_cold, and the spread stays open under mux4's locked spread row at 3 Gb/s.

Logic flow short of the word clock at slow (closed)
   The first run of the logic through the stock flow (`flow/run.sh build/flow/run route`, 8,220 cells after synthesis) mapped the FFE's carry-save trees to the kit's full adder cells and timed slow with the ss, 1.60 V, −40 °C Liberty. After clock tree synthesis, setup missed by 1.60 ns at slow on the sum of the taps in use (ffe.staged_offsets), on the first stage of the sums and on reg_rdata, since a full adder cell takes 1.1 to 1.4 ns a level there. Global routing then stopped with GRT-0116 (congestion) after its timing repair, although its first pass had no overflow. The flow now leaves the carry-save trees to ABC (12,353 cells, 10 % more area) and times slow with the ss, 1.60 V, 100 °C Liberty, the kit's view nearest the lane's slow corner. `signoff sim signoff/jurtex.toml flow --out build/flow/sim` then routed with no GRT error and gave 0 routing violations, 0.2459 ns of setup slack (reg_rdata at slow) and 0.1075 ns of hold slack (fast). Timed with the −40 °C, 1.60 V view instead, the same routed design misses setup by 0.64 ns at slow (ffe.staged_offsets, the first stage of the sums, the calibration loop's shadow codes and reg_rdata). The flow now times that cold view as well (CORNERS slow fast cold), the FFE is pipelined for it (next entries but one), and the routed logic meets setup at +0.2962 ns there (`benches/flow.py` on c4bb4fd).

Flow on one core under sign-off (closed)
   Sign-off sets OMP_NUM_THREADS=1 for its simulators, and nproc then counts one core, so the flow bench's first run under `signoff sim` routed on one thread and had finished only the first detailed routing iteration after 29 minutes. The run script now counts cores with OMP_NUM_THREADS unset, takes at most 4, and the bench ran in 17.5 minutes.

Cold-view paths through the tap offset and the first carry-save stage (closed)
   With the word at 24 bits, a pre-route estimate of the logic (Yosys with the flow's script, OpenROAD placement and timing repair, timed at ss, −40 °C, 1.60 V with the flow's SDC) gave −0.80 ns on the 16-sum logic and −3.43 ns before repair. The four-operand tap offset C took one word, the carry-save tree four levels plus the tap fanout in one word, reg_rdata was combinational, and the calibration loop compared a leg-indexed age in its update path. C is now the sum of the inverted taps in a carry-save tree over two words and a carry-propagate add split over two more, the taps follow it through five registers, the carry-save tree is split over two registers, the word register sits inside the FFE so that rate3g selects nothing inside the sums, reg_rdata is registered, and the loop takes the compared leg's history a word early. A first offset in three single-adder stages still missed by 0.24 ns, because ABC built the adders as ripple chains. The same estimate then gives +0.78 ns worst, on the loop's shadow codes.

Group-2 sym bits late at 3 Gb/s behind the logic's clock tree (closed)
   The flow on the 24-bit logic of 59c39d8 (`flow/run.sh`, 18,806 cells, three views) routed with 0 violations but missed setup by 0.5613 ns at ss, −40 °C, 1.60 V and by 0.1545 ns at ss, 100 °C, 1.60 V, on the sixteen group-2 sym bits alone. At 3 Gb/s rank 1 samples group 2 at 3.333 ns after wclk's rising edge, which launches it, and the SDC takes 0.4 ns off for wclkgen's delay and 0.2 ns of uncertainty, so the bit must be out by 2.73 ns. The logic's clock tree takes 2.17 ns at the cold view (four levels of clkbuf_16), the flop 0.83 ns and the port buffer 0.29 ns, so the bit arrives at 3.29 ns. The plan gave group 2 its 3.33 ns without the logic's own clock insertion delay. Smaller clock-tree clusters cut the tree from 1.99 to 1.77 ns in a trial on the 16-bit design, which is not enough alone. The 96 sym launch registers now take wclk through a port of their own, wclk_sym, tied to wclk at the IP's top, so that clock tree synthesis gives them a tree of their own (0f065a7), and their pins and wclk_sym sit together on the core's right edge (next entry). The SDC times wclk_sym as wclk's synchronous twin with no exception on any register. `python3 benches/flow.py` on c4bb4fd: setup +0.4433 ns at slow, +0.2962 ns at cold and +2.0280 ns at fast, hold +0.0775 ns, 0 route violations; group 2 leaves with +0.5723 ns at cold, the wclk_sym tree takes 0.63 to 0.71 ns there against 1.85 to 2.32 ns for wclk, and the crossings from the FFE's code registers into the sym registers meet with +0.66 ns (falling edge, cold) and +0.56 ns of hold (fast).

sym launch registers spread round the die on their own tree (closed)
   The first flow with wclk_sym (run A: `python3 benches/flow.py` on 0f065a7 with one site of cell padding) met setup at every view, but by only +0.1992 ns at cold: the sym registers followed their pins, which the flow spread round all four edges, so the wclk_sym tree spanned the core and took 1.11 to 1.37 ns at cold, and sym left up to 3.16 ns after the edge. flow/pins.tcl now puts sym and wclk_sym together in the middle of the right edge, the side that faces the serialiser: the registers sit in a 48 by 234 µm patch, their tree takes 0.63 to 0.71 ns, and the latest sym leaves 2.55 ns after the edge at cold (run B, identical to the committed c4bb4fd).

Flow detailed routing that took 27 minutes (closed)
   In the clean-clone CI of 47dfdc4 the flow took 44 minutes on four cores, 27 of them in detailed routing (99 CPU minutes): pin access alone took 16 CPU minutes a pass and ran three times, iteration 0 began with 8,311 violations (4,491 shorts on met1), and met3 and met4 carried 32 and 17 of the 590 mm of wire. One site of padding beside each cell in detailed placement cut pin access from 3.2 to 0.9 minutes a pass (abutting cells' access patterns were being resolved pair by pair), and flow/routing.tcl leaves global routing 40 % of met1 and 60 % of met2, so that signals climb to met3 (105 of 558 mm) and iteration 0 begins with 4,743 violations. The stock flow's reports between steps, 3.2 minutes that no bench reads, are skipped. The flow then takes 27 to 28 minutes on four cores beside a second flow (80 CPU minutes), with the same routed design run after run. Two antenna repair rounds after detailed routing still cost about 6 minutes: repairing to a margin before routing (runs C to E) left two or three nets over their ratios afterwards and saved no round, and is not kept.

Serialiser rank 1 against the logic's clock-to-output at slow (closed)
   With each sym bit launched at the routed clock-to-output of the one-clock logic of 47dfdc4 (up to 3.354 ns after the rising edge at ss, 100 °C, 1.60 V), mux24to4's bench at slow gave 28 failures, all at 3 Gb/s: group 2 of words 1 and 2 missed rank 1 in all four streams. With the sym registers on their own tree the latest launch is 2.180 ns, and the same deck gives 0 failures with rank 1's setup at 140.03 ps (3 Gb/s) and 473.57 ps (2 Gb/s), within 0.1 ps of the fixed 350 ps launch: rank 1's margins are set by the select windows once the data is in time (benches/mux24to4_tb.sp at slow with only its data sources' times moved, one ngspice process a run).

Select lines decoded straight from the counter (closed)
   The first three-flop wclkgen decoded its select lines from the counter flops through a state buffer, a three-high AND-OR-invert gate and a driver. At tt its select edges came 428 to 564 ps after ck0 against 264 to 297 ps for the landed counter, windows were 76 to 80 ps too wide, hand-overs took 72 to 85 ps, and an idle select line rose to 0.36 V at 2 Gb/s and 0.60 V at 3 Gb/s. Four stages followed a clock-to-q of about 200 ps, and the rising path through the three-high stack was slower than the falling one. Each select line now has its own flop, which stores the decode of the next window, and one inverter, so every edge comes one clock-to-q and one inverter after ck0 (289 to 307 ps at tt, 367 to 390 ps at slow, `benches/wclkgen_tb.sp`, schematic).

Word clock bench windows cut short (closed)
   The wclkgen bench placed the settled 2 Gb/s window after the rate change at 72.5 ns of an 82 ns run, so its last edges were missing and it counted 3 failures at tt. Its state reads were guarded from −1 V, so a node a few mV below ground counted as unread (22 false failures in a development run). The window now starts at 68.5 ns in an 86 ns run, and the guard starts at −10 V and fails below −1 V.

Serialiser rank 2 short of setup at 750 MHz (closed)
   With the landed flop and every stream's clock loads, mux24to4's rank 2 at slow and 3 Gb/s had clock-to-q of 321 ps rising and 268 ps falling, which left 13 ps of setup. The flop's master drove its slave through a 1/0.5 µm inverter and a 0.5 µm gate. The dff cell now has a 3/1.5 µm master inverter, a 1.5 µm slave gate and 1.5/0.75 µm clock inverters, which give 223 and 218 ps and about 104 ps of margin.

Serialiser rank 1 short of setup at 3 Gb/s with the new word clock (closed)
   With the new wclkgen, sel arrived about 390 ps after ckr0 at slow and the AND-OR's rising output took 274 ps more, so rank 1 sampled on ck180 just as its input crossed. mux4_skew.sp at 3 Gb/s on the schematic then counted 32 failures and printed spread_ps = 1000, because wrong data reached mux4. Each clock phase now passes a two-inverter buffer inside mux24to4, which moves rank 1's edge later while rank 2 keeps its spacing from it, and the AND-OR's NMOS and its NAND3's PMOS are wider. Rank 1 setup at slow and 3 Gb/s is 140 ps (`benches/mux24to4_tb.sp`, schematic), and the mux4 skew deck runs with 0 failures.

Serialiser bench framing with a word clock that has no reset (closed)
   wclkgen has no reset, and ngspice's starting solution at slow put its counter in another state than at tt, so sel0 missed its window at 10 ns and the mux24to4 bench counted 512 failures, among them a false 50 ps rank 2 margin. Every deck that needs a known word phase now sets the counter's flops with .ic.

Serialiser bench memory (closed)
   The first mux24to4 deck, with legs, pads, 24 kit launch flops a rate and every node saved, took 4.8 GB an ngspice process and about a minute a simulated nanosecond. The serialiser sees no load beyond mux4's predrivers, so the deck drops the legs, pads and launch flops and saves only the nodes it checks, which takes 3.7 GB and 15 to 22 minutes a corner.

mux4 spread at 3 Gb/s (open)
   mux4_skew.sp now prints spread_ps from a 3 Gb/s run of runs of one to seven equal bits. The drawn mux4 gives 29.29 ps at tt (`signoff sim signoff/mux4.toml mux4 --corner tt`, extracted) against the 15 ps of its spread row, and 32.24 ps at slow on the schematic, while its summing nodes alone spread 10.6 ps extracted and 2.38 ps on the schematic at tt. The restoring stage's memory of the last bit is the cause, as in the entries above; the row stays pending until that stage is redesigned.

Comparator idle current read at a balanced latch (closed)
   The lane's first own run of the replica and comparator took the comparator's idle current from an operating point, which leaves its latch balanced midway and read 56 µA. The idle current is now read in a quiet window after the strobes of a transient: 195 nA at tt and 985 nA at slow (`python3 benches/lane.py`, schematic).

Lane CPU a bit from the wall clock (closed)
   The lane bench first took its CPU a bit from ngspice's own analysis time, which counts wall-clock time: 1,109 s against 986 s of process CPU on a loaded machine. cpu_s_per_bit now comes from the ngspice process's own CPU time, with the accepted and rejected time points from `rusage all` beside it.

Lane and block decks with a word clock that has no reset (closed)
   The new wclkgen starts in whatever state the operating point gives, which the benches' pre-timed symbol sources can't follow. The lane deck and the block decks now set the counter's flops with .ic, and the lane bench fails when wclk does not rise within 1 ns of where word 0's window should open.

mux4 skew deck's level window at 3 Gb/s (closed)
   With its level window ending at 0.8 UI, the mux4 skew deck flagged slots 1, 6 and 57 of the extracted mux4 at tt and 3 Gb/s: sb read 0.205 V there because the next edge comes about 30 ps early, which is the spread itself, and no data was wrong. The window now runs from 150 ps after a bit's crossing to 100 ps before the next at both rates.

DAC bit streams skewed by their segment size (open)
   The four-stream slot bench (`model/jurtex/slots.py`, PRBS7 on every stream at tt, schematic with mux4 and pulsegen as schematics, development run) shows stream 3, which drives eight legs a side, crossing about 34 ps after stream 0, which drives one: the streams' mean errors were −16.7, −11.7, −1.9 and +17.4 ps at 2 Gb/s and −18.9, −13.2, −2.3 and +17.5 ps at 3 Gb/s. Each stream's mux4 drives its 2^k predrivers, whose input load grows with the segment, while mux4 is the same cell in every stream. The old slot bench ran stream 3 alone and could not see it. The model now carries each stream's timing, so its eye sees the skew as the transistors do. The fix belongs to mux4's output and the predriver's input stage, scaled with the segment or buffered, and is left for mux4's redesign.

Lane CPU a bit above its 1.5 s aim (open)
   The transistor lane takes 4.6 CPU s a simulated bit at 2 Gb/s and 5.9 at 3 Gb/s at tt on a machine loaded to 7 to 10 on 8 cores, and about 2.2 s a bit at 2 Gb/s on a quiet one. The 2 Gb/s 8-tap run's own counts show where it goes: 8,327 accepted and 645 rejected time points, 34 a UI with 43 % of them at the 20 ps maximum step, 4.5 Newton iterations a point, and 71 % of the transient in device evaluation. Three step-control settings were run in full on both decks of the same run at tt, against a baseline of 211.69 mV, 0.680 UI, an FFE-off eye of 55.58 mV, a swing of 1.2343 Vppd and 9.64 ps of pad skew:

   * A 50 ps maximum step with chgtol = 1e-13 and reltol = 2e-3 cut the CPU by 46 % (2.49 s a bit), but moved the pad edges by 23 ps on average and the FFE-off eye to 29.09 mV.
   * chgtol = 1e-13 and reltol = 2e-3 at 20 ps cut it by 13 %, and moved the width to 0.690 UI and the swing to 1.2544 Vppd.
   * chgtol = 1e-13 alone cut it by 7.5 % and moved the swing as much.

   No setting keeps every figure within 1 mV and 0.01 UI, so the deck keeps klu, bypass and a 20 ps maximum step. The same runs show that the FFE-off figures themselves move by more than 1 mV with the charge tolerance: the FFE-off eye reads 56.5, 55.6 and 60.4 mV at chgtol = 1e-13, 1e-14 (the default) and 1e-15, and the swing follows the eye's best phase, which jumps between settings. The runs are in the development folder of the CPU study; they were not repeated at slow or fast.

The ramp on the logic's own bits too slow in Icarus (closed)
   The 1 ms ramp was made to send the RTL's own sym words: the loop selected PRBS31 and 8-tap mode with the test taps through the register port, read the sym port once a word over the ramp, and the far end sent those 125,064 words, each checked against the Python FFE of the aligned PRBS31 bits. At tt it gave 0 errors in 2,000,935 bits and a noiseless eye of 175.30 mV, but the loop took about 81 CPU minutes in Icarus against about one minute with the data path idle, too long for a model bench at three corners and the fault that reruns it. The PRBS generator's chain of packed slice assignments costs about 30 ms a word in Icarus; a function-based form gave the same words at both rates in 0.2 ms a word (200 words each of PRBS7 and PRBS31), and the FFE costs a further 3 to 5 ms a word. The ramp sent the Python reference's bits again until the logic could run fast enough.

   The logic's symbol stream now runs in Verilator, apart from the loop. `make all` builds `tb/rampwords_tb.sv` with the logic (`verilator --binary --timing`) into `build/rampwords/`. The model bench runs it in its own run folder for the words that the ramp needs, after the testbench has written the test taps, 8-tap mode and PRBS31 through the register port and read them back. The bench aligns the words to PRBS31 within 65,536 bits of its seed, compares every word with the Python FFE of the aligned bits, and sends the logic's codes over the ramp against those bits. The calibration loop stays in cocotb on Icarus and gives each bit its codes, temperature and supply. In the development run of this change at tt (`benches/model.py --corner tt` with FARM_NGSPICE=1) the build took 28.2 CPU s and the run of 125,006 words 0.5 CPU s, reading them 1.4 CPU s, and aligning and comparing them 1.1 CPU s. All 125,006 words equalled the Python FFE of PRBS31 from bit 368, and the ramp gave 0 errors in 2,000,007 bits with a noiseless eye of 173.97 mV and a worst bit margin of 85.2 mV. The Python reference's bits from PRBS31's seed gave 0 errors in 2,000,003 bits and 178.12 mV on the same loop result, since the two runs judge different stretches of PRBS31.

The 3 Gb/s lane closed at slow_cold (open)
   With the launch table's cold-view rows, `signoff sim signoff/jurtex.toml lane3g --corner slow_cold` (extracted mux4 and pulsegen, development run) trained the taps −64 +275 −142 +12 −13 +0 −3 +3, and the 8-tap run gave 3 errors in 127 bits with a closed eye of −89.1 mV. The training estimate left 34.0 mV rms unexplained against 7 to 9 mV at tt and slow, and the four-stream slot bench at 3 Gb/s spread 128 ps over streams, positions and runs, with residuals of 9 to 20 ps rms, so the data path no longer behaves as a linear pulse response there. mux4's own bench at slow_cold counts 3 failures at 3 Gb/s, where single ones leave its restoring stage at 1.16 V, and the stream with eight legs a side crosses 30 ps late after long runs. The same run at 2 Gb/s met every row (199.8 mV by 0.68 UI, 14.75 ps of pad skew against 15 ps). The fix belongs to mux4's restoring stage, which must settle within one 3 Gb/s slot at slow_cold; until then the 3 Gb/s rows at slow_cold stay in ``signoff/pending``. The lane bench now prints every figure of a closed eye and leaves the model's errors unprinted, since a closed eye gives them no reference, where it stopped with an error before. On 0b942db the same lane at slow_cold on the schematic mux4 and pulsegen (`python3 benches/lane3g.py --corner slow_cold`, development run) trained on an estimate with 6.3 mV rms residual and gave 0 errors in 127 bits with an eye of 137.5 mV by 0.64 UI, while `signoff sim signoff/jurtex.toml lane3g --corner slow_cold` on the extracted blocks of the same commit again left 33.3 mV rms in the estimate, trained the same taps and spread the slot timing over 128.45 ps. The extracted wiring of mux4 and pulsegen is the only difference between the two runs.

CI wall time over the project's hour (open)
   With both rates on transistors the CI takes about two hours on 8 cores, against the project's 60 minutes. Three changes have been made and measured, each in a clean-clone CI on the stock ngspice build:

   * With the fourth corner, the serialiser and wclkgen rows and no shared results, the first clean-clone CI of this structure ran past its two hours. A lane or slot deck now waits for one of five machine-wide turns (the 3 Gb/s lane's runs first), so the sign-off runs a bench a core and all eight lane chains start together, the 2 Gb/s lane runs its modes side by side where the turns allow, lane3g's slot run goes beside its training and 8-tap runs, the model bench runs its slot decks beside the logic, and the replica fault runs on the driver bench. The clean-clone CI of 4ed9a55 took 4,323 s and 409 CPU minutes with at least 6,620 MB free. The lanes took the turns for about 57 minutes, the model benches' slot runs, which wait behind them, ended 11 minutes later, and the faults took the last 4. The hour needs fewer time points a bit or a model bench that starts its slot runs beside the lanes.

   * The routed logic's detailed routing went from 27 to about 15 minutes (one site of cell padding and the met1 and met2 adjustments), and the flow's build moved beside the lane's sign-off. The CI of b5fc198, with the 2 Gb/s lane alone, took 3,322 s.
   * With the 3 Gb/s lane, four lane jobs at once (a 2 Gb/s lane ran its modes side by side in two processes of about 2.6 GB) kept the least available memory at 2.8 GB, and the 3 Gb/s lanes at slow and fast waited for the 2 Gb/s lanes: the landing CI of the 3 Gb/s lane took 7,055 s.
   * With slow_cold added to the lock, the 2 Gb/s lane runs its modes in series under the sign-off, so each lane job holds one process, and the lane's sign-off runs five jobs. The clean-clone CI of 83cb122 ran eight lane chains, four more than before it, in 6,720 s with at least 7,039 MB free. The four 2 Gb/s lanes and the 3 Gb/s lane at tt started together and took 44 to 60 minutes each, the other three 3 Gb/s lanes followed in 47 to 56 minutes, and the three planted faults took the last 8.6 minutes. Once the flow's build and the tests had ended, the load stayed near 5 on 8 cores.

   Each lane chain of the first wave spent about 25 minutes on its model's block and four-stream slot decks before its first transient, and the 2 Gb/s lane's two modes then take about 17 minutes each at 3.2 to 4.3 CPU s a bit. A sixth and seventh job would fit the free memory only with little margin and still leave two waves. The hour needs shorter chains: the slot decks run beside the training run and the lock, and fewer time points a bit (see "Lane CPU a bit above its 1.5 s aim").

Flop setup of a falling input longer than stated (closed)
   The README gave dff a setup time of about 20 ps. With D driven by its real driver in mux24to4 (the NAND3, or rank 1's output) and the clock through the block's own buffer, a falling input was lost 56 to 61 ps before the clock pin at slow and 49 to 69 ps at slow_cold. The 0.5 µm master input gate had to pull the master node, about 10 fF, through its inverter's threshold before ckb fell, and a sharp bench edge hid this. The master input gate is now 1.5 µm on each side and the two clock inverters 2 and 1 µm, so that ckb keeps its edge on the wider gate. `benches/flop.py` finds setup and hold for each data polarity by bisection with a fixed count of steps. On 8515e06, on the schematic netlists, it gave a falling input's setup in rank 1 as 30 ps at slow and 36 ps at slow_cold (65 ps before), with clock to q within 9 ps of before, and `benches/mux24to4_tb.sp` and `benches/wclkgen_tb.sp` at slow gave 0 failures. The serialiser bench now takes each margin net of these requirements.

wclkgen select windows at a rate change (closed)
   The wclkgen bench changed the rate each way in every counter state and found six wrong select windows at tt and at slow and cold. The synchronised rate reached the counter's next-state logic and the select decode on any ck0 edge. The decode of states 100 and 110 differs between the rates, and 000 and 111 decode to no window at 2 Gb/s, so a change in the middle of a word skipped, repeated or emptied one window. The second synchroniser flop now takes the first only on the edge that leaves state 011 and opens sel0, and holds the rate on every other edge. Every word runs whole at one rate and the new rate starts with the next word. On 0b942db the wclkgen bench gave failures = 0 at tt and slow_cold (`python3 benches/wclkgen.py --corner tt` and `--corner slow_cold`), with 5 ck0 periods the least wait between rate3g rising and the faster phases. The select edges stayed within about 1 % of before (`benches/wclkgen_tb.sp` at tt and slow).

Slot run's wclk off the lane's framing (closed)
   With sym launched at the framing run's wclk edges, the 2 Gb/s lane at tt (development run, FARM_NGSPICE=1) kept its own wclk within 1.0 ps of the framing, but the four-stream slot run beside it stopped: its wclk rose 23.2 ps earlier than the framing assumed, beyond the 20 ps that a bench allows. The slot deck loads wclk with 40 fF alone, without the code register and its wire, so its word clock is lighter than the lane's. The slot deck needs the lane's wclk load. Closed: the slot deck now loads wclk as the lane and the framing run do, with the code register's gates, the logic's 40 fF and the 26 fF wire. In a development run of the 2 Gb/s lane at tt on 7bec7d4 (`python3 benches/lane.py --series --corner tt`, stock ngspice) the slot run's wclk stood within 0.7 ps of the framing, and so did the 8-tap run's, with sym ports 0 and 8 within 0.6 ps.
