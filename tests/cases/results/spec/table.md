| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 through pads and channel, bits compared with those sent, typical corner | at most 0 | 1 |  | tt | 1 | 1 | met on the schematic |
| PRBS7 through pads and channel, bits compared with those sent, every corner | at most 0 | 1 |  | tt | 1 | 1 | not met (pending) |
| Bits of PRBS7 compared at the far end | at least 127 | 1 |  | tt | 1 | 1 | not met (pending) |
| Far-end eye height, 8-tap mode, 127 bits of PRBS7 | at least 90 | 1 | mV | tt | 1 | 1 | not met (pending) |
| Far-end eye width, 8-tap mode, 127 bits of PRBS7 | at least 0.55 | 1 | UI | tt | 1 | 1 | not met (pending) |
| Far-end differential swing with FFE off, at the end of the seven-bit run | at least 0.9 | 1 | V | tt | 1 | 1 | not met (pending) |
| Skew between the txp and txn crossings at the pads, FFE-off run, worst edge | at most 15 | 1 | ps | tt | 1 | 1 | not met (pending) |
| Energy per bit, every analog block and clock buffer | at most 30 | 1 | pJ/bit | tt | 1 | 1 | met on the schematic |
| Far-end eye height, model against transistors | at most 20 | 1 | % | tt | 1 | 1 | not met (pending) |
| PRBS7 at 3 Gb/s through pads and channel in 8-tap mode with trained taps, bits compared with those sent | at most 0 | 1 |  | tt | 1 | 1 | not met (pending) |
| Bits of PRBS7 compared at the far end at 3 Gb/s | at least 127 | 1 |  | tt | 1 | 1 | not met (pending) |
| Far-end eye height at 3 Gb/s, 8-tap mode with trained taps, 127 bits of PRBS7 | at least 90 | 1 | mV | tt | 1 | 1 | not met (pending) |
| Far-end eye width at 3 Gb/s, 8-tap mode with trained taps, 127 bits of PRBS7 | at least 0.55 | 1 | UI | tt | 1 | 1 | not met (pending) |
| Energy per bit at 3 Gb/s, every analog block and clock buffer | at most 25 | 1 | pJ/bit | tt | 1 | 1 | met on the schematic |
| Far-end eye height at 3 Gb/s, model against transistors, with the taps trained on the transistor lane | at most 20 | 1 | % | tt | 1 | 1 | not met (pending) |
| mux24to4 with its clocks, select windows and launches as in the lane: wrong or missing bits at rank 1, rank 2 and q, both rates | at most 0 |  |  |  |  |  | not measured (pending) |
| Least setup or hold margin of rank 1 and rank 2 over every stream and both rates, net of the flop's own setup or hold requirement for that data polarity at the corner | at least 50 |  | ps |  |  |  | not measured (pending) |
| wclkgen at both rates, from either illegal state and through a rate change each way: wrong select windows or a wclk period shorter than 8 ns | at most 0 |  |  |  |  |  | not measured (pending) |
| Output resistance after calibration, single-ended, comparator offset untrimmed | at least 45 | 1 | ohm | tt | 1 | 1 | met on the schematic |
| Output resistance after calibration, with mismatch | at least 45 | 1 | ohm | tt | 1 | 1 | met on the schematic |
| DAC level INL over all 16 levels after calibration, with mismatch | at most 0.5 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| DAC level INL over all 16 levels after calibration, nominal devices | at most 0.5 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Reset to locked calibration codes | at most 16 | 1 | us | tt | 1 | 1 | met on the schematic |
| Output resistance over a 1 ms ramp of -20 to 105 C and 1.71 to 1.89 V | at least 45 | 1 | ohm | tt | 1 | 1 | met on the schematic |
| Bit errors over the same ramp | at most 0 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bits simulated over the ramp | at least 2000000 | 1 |  | tt | 1 | 1 | met on the schematic |
| Far-end eye height over an 18 dB channel with solver taps | at least 40 | 1 | mV | tt | 1 | 1 | met on the schematic |
| Far-end eye height at 3 Gb/s over an 18 dB channel with solver taps | at least 40 | 1 | mV | tt | 1 | 1 | not met on the schematic |
| Self-checking logic bench around the model, failures | at most 0 | 1 |  | tt | 1 | 1 | met on the schematic |
| Scenarios run by the logic bench | at least 7 | 1 |  | tt | 1 | 1 | met on the schematic |
| Outputs unknown after reset, Icarus | at most 0 | 1 |  | tt | 1 | 1 | met on the schematic |
| Worst setup slack of the routed logic, slow and fast Liberty corners | at least 0 | 1 | ns | tt | 1 | 1 | met on the schematic |
| Worst hold slack of the routed logic over every Liberty view that the flow times: slow, cold, fast and hot (ff, 100 C, 1.95 V) | at least 0 | 1 | ns | tt | 1 | 1 | met on the schematic |
| On-chip variation derate applied by the flow | at least 5 | 1 | % | tt | 1 | 1 | met on the schematic |
| Routing violations of the routed logic | at most 0 | 1 |  | tt | 1 | 1 | met on the schematic |
| Worst setup slack of the routed logic at ss, -40 C, 1.60 V, the kit's Liberty view that bounds the specified supply and temperature range from below | at least 0 | 1 | ns | tt | 1 | 1 | not measured (pending) |
