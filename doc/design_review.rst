Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and got only the requirements and the plan. Each finding below has a case that fails, and the plan was fixed for every one. A second review of the plan added two cases, listed after the first eight. The last column says whether the test or run that covers the finding exists yet. Where it doesn't, the part is listed in ``signoff/pending``.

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
     - Rows impedance and impedance_mismatch, and a logic bench case with a steady comparator input. Not built yet: the replica, the comparator, the calibration logic and the driver bench.
   * - 2
     - Trim range runs out at the temperature ends, and a code at a rail is taken as a failure. With a 25 % switch share the pull-down needs code 14.6 at slow and 0.9 at fast, the search ends on a rail, cal_error fires and the reset code gives about 60 Ω.
     - serious
     - The resistor carries at least 90 % of each finger. The fixed finger is about 78 % of the unit conductance and a trim unit about 3 %, so codes 0 to 15 span 0.78 to 1.23 around the kit's spread. Codes 0 and 15 are legal, and cal_error needs four more majorities past a rail.
     - ``benches/sst_leg_dc.sp`` gives the code table at each corner and temperature end (built, see "Driver codes" in the README). The logic bench case with a code held at a rail is not built yet.
   * - 3
     - An open or shorted board resistor after lock walks both codes to a rail before any error is raised, leaving the driver at 63.9 Ω.
     - moderate
     - Four steps in one direction within 100 µs, or a rail under continuing pressure, set cal_error, freeze the loop and restore the codes from before the run of steps.
     - Logic bench cases for an open resistor after lock and a shorted one at bring-up. Not built yet.
   * - 4
     - The energy budget undercounted the driver at mid codes and the replica.
     - minor
     - The budget was corrected to about 22 pJ/bit. The lane's figure adds the replica's duty-averaged energy.
     - Row energy, from the lane bench at the typical corner (built). The replica's share is not in the figure yet because the replica is not built.
   * - 5
     - CI had no time margin for the lane's pre-roll, the planted faults and the size of the logic.
     - serious
     - 64 bits of pre-roll before 127 measured bits, faults aimed at short benches, and a pipelined FFE.
     - ``.ci/run`` prints its wall time (built). The faults and the logic are not built yet.
   * - 6
     - In 3-tap mode the offset C included taps that the mode does not use, which moved symbols near rounding edges.
     - minor
     - C is the sum of the taps of the current mode, recomputed on every tap or mode write.
     - ``tests/test_ffe.py`` holds the reference to it with nonzero c2 to c6 in 3-tap mode (built). The logic bench against that reference is not built yet.
   * - 7
     - The FFE-off swing estimate used 1.8 V and the peak instead of the sampling instant. With a 40/60 skin and dielectric split and 10 % DC loss the far-end value is 0.87 Vppd.
     - moderate
     - The swing is taken at the eye's sampling phase on the last of seven ones against the last of the longest run of zeros, budgeted at 1.71 V and 55 Ω, on a channel whose loss split and DC resistance come from a stated physical line.
     - Row swing_ffe_off from the lane bench, and the channel netlist with its loss plot (built).
   * - 8
     - Background dither across the major carry flips all four code bits at once, and skew between them at the predrivers passes briefly through code 0 or 15.
     - minor
     - The dead band of finding 1, and pu_code and pd_code registered together in the lane on one wclk edge.
     - The lane bench moves both codes by one LSB at a word boundary during the 8-tap run, from code 7 to 8 at the typical corner, and counts bit errors (built).
   * - 9
     - At code 0 the replica can't make the comparison at code − ½. At the fast corner a comparator offset inside the budget moves the ideal code from 1.3 to 0.4, the search locks at 0, and the lower comparison then needs code −1. A wrapped code tests 15½, a clamped one tests +½, and either stalls tracking or raises a false cal_error.
     - moderate
     - Each replica leg keeps a comparison below code 0, for example half a trim unit split off the fixed finger that is switched off for the lower comparison at code 0.
     - Not built yet. The rule stands in the replica's and the calibration logic's entries of ``signoff/pending``, with a logic bench case that locks at 0 and drifts upward.
   * - 10
     - The driver and the replica share one pair of code buses, so each background comparison at code − 1 also moves the live driver by one LSB for 128 bits, and trial codes bypass the shadow registers.
     - moderate
     - The replica takes its own trial codes (rep_pu_code, rep_pd_code). The lane's code register feeds only the predrivers, from the applied codes.
     - The lane's code register exists and feeds only the predrivers (built). The replica's own code inputs and a logic bench check that the applied codes hold still during comparisons are not built yet.
