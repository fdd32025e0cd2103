# Preamplifier drawn: output time constant

The drawn preamplifier misses its 4 ns row at every corner. The preamplifier testbench on its own configuration (`signoff sim signoff/sar_preamp.toml preamp --corner tt,ss_cold,ff_hot`) gives:

| Corner | Schematic tau_ns | Schematic gain | Extracted tau_ns | Extracted gain |
|---|---|---|---|---|
| tt | 3.30 | 11.11 | 5.03 | 11.38 |
| ss_cold | 3.84 | 10.90 | 5.66 | 11.24 |
| ff_hot | 2.89 | 11.23 | 4.49 | 11.41 |
| ss, 1.62 V, 125 C | 4.23 | 11.15 | 6.25 | 11.35 |

The crossing comes from `signoff sim CONFIG preamp --corner ss_hot_lv` on a copy of the crossings configuration that includes a scratch configuration with the preamplifier's layout key, and on the unchanged crossings configuration for the schematic. Both use the extracted array.

## Cause

The extracted netlist holds the devices of the schematic and about 27 fF of coupling on each output. The run deck at ss_cold, with the coupling capacitors of the extracted preamplifier removed by hand, gives:

| Capacitors kept | tau_ns at ss_cold |
|---|---|
| none | 3.75 |
| output to its own input only | 4.51 |
| output to the inputs, the tail and VDD | 4.93 |
| all | 5.66 |

The largest part is 9.5 fF from each output to the gate of its input device (inn to outp, inp to outn). Magic extracts about 75 aF per um of diffusion contact beside a gate, 2.25 fF for a 30 um finger, and every finger of the pair has one drain edge, so each output carries 120 um of it whatever the finger width or the placement. The drain contacts add 3.4 fF to the tail and 3.2 fF to the n-well (VDD) in the same way. The sinks, the loads, the clamps and the wiring add 3.8 fF to VSS, 3.2 fF to nb and 2.2 fF between the outputs. The testbench's own wire load, raised from 5 fF to 7 and 9 fF on each output, gave 3.86, 3.99 and 4.12 ns at ss_cold on the schematic, 0.065 ns per fF.

Without its coupling capacitors the extracted netlist gives 3.26 ns at tt against 3.30 ns for the schematic, so the devices as drawn match the schematic.

## What follows

No placement of the pair brings the row within 4 ns, since the couplings of the pair alone leave 4.9 ns at ss_cold. Closing the row needs a change of the circuit that cuts the output time constant by about a third at ss_cold with the gain held above 10 and the tail margin above 100 mV. The row is unmet on the drawn cell until then.
