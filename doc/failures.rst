Design failures
===============

Each entry is a failure met while designing the lane, with its cause and the fix that is now in the design.

Channel ladder far from 50 Ω
   A physical RLGC ladder that held the whole line's loss in about 150 ps was far from 50 Ω at 1 GHz and missed the loss by more than 1 dB. Concentrated series resistance was comparable to ωL. Each section is now fitted to the exact T equivalent of its share of the line with the delay taken out.

Channel fit forced L and C to zero
   The fit drove the ladder's own inductance and capacitance to zero, the pulse response was 3 % off, and the section targets were not passive at 10 GHz. The delay taken out was the one at infinite frequency, which left about 230 ps of dielectric and internal-inductance dispersion in the ladder. The phase delay at 10 GHz is now taken out and the fit is weighted by the size of S21.

False pre-cursor from a constant loss tangent
   The FFE-off swing came out 0.95 Vppd with a constant loss tangent against 1.07 Vppd with a causal model of the same line. The non-causal model gives a pre-cursor about 2.5 times the real one. The laminate is now a Djordjevic-Sarkar model.

Leg resistance 15 to 24 times off
   Inside a subcircuit, a device's own multiplier is replaced by the parent instance's, and is lost even when the parent has m = 1. The streams instantiate each segment with m = 2^k, so every device in a leaf cell keeps mult = 1 and finger ratios come from widths.

Transistor bin picked by total width
   An nfet of W = 4 µm in four fingers had three times the on-resistance at 105 °C, and W = 6 µm in four fingers stopped ngspice at the fast corner. ngspice picks the model bin by total width while the model works on the finger width, so a finger outside that bin extrapolates. Finger counts are now chosen so that W and W/nf fall in the same bin.

Slow rising edge of the pull-down trim gates
   The NOR gates that drive the pull-down trim switches rose in 57 to 65 ps because their static PMOS was the size of the data PMOS in series with it. The static PMOS is now four times larger.

Minutes of netlist expansion in the lane
   A lane of about 2,800 transistors spent 267 s expanding subcircuits before its first time step, because ngspice's expansion of the kit's binned transistor subcircuits grows with the square of their count. The lane bench runs ngspice in its HSPICE compatibility mode, which expands the same lane in about 20 s and gives identical operating points.
