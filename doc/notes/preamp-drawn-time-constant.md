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

## Attempts

No placement of the pair brings the row within 4 ns, since the couplings of the pair alone leave 4.9 ns at ss_cold. Two changes of the circuit were tried on the schematic (preamplifier testbench on the block's own configuration, and the recovery testbench at the crossings, `signoff sim ... --schematic`). Neither is kept.

1. The drawn cell as it stands: 5.03, 5.66 and 4.49 ns at tt, ss_cold and ff_hot, 6.25 ns at ss, 1.62 V, 125 C.
2. An lvt pmos cascode on each drain of the pair, gate on VSS, which takes the pair's drain capacitance off the outputs. With w=3 l=0.5 the schematic gives 2.04, 2.27 and 2.58 ns, gain 11.7, 11.6 and 11.0. At fs, 1.62 V, 125 C the gain falls to 9.80 and the recovery testbench reads 355 uV against 240 uV, because the cascode holds the loaded input device's drain high in an overdrive and drives it into deep triode. A wider cascode (w=6 and 10) lowers its source and brings the recovery to 109 and 94 uV there, but it then leaves the cascode in triode at that crossing, where the time constant rises to 4.26 and 5.32 ns. With its gate on VSS the cascode has no window that holds at every corner, since the output common mode runs from 0.36 V at ss_cold to 0.56 V at ff_hot. A cascode needs a gate bias that tracks the output common mode, which is a new branch of the bias.
3. Input devices of sar_latch at w=2 l=0.5 in place of w=5 l=1, which take about 30 fF of gate off each output. The schematic time constant falls from 3.33 to 2.98 ns at tt (without them at all it is 2.89 ns), so the drawn cell would still be over 4 ns. With the smaller devices the latch testbench decides wrongly at every decision at ff_hot.

## What follows

The row stays open with the drawn figure, 5.66 ns at ss_cold, in signoff/pending. The converter's own rows are held with the drawn preamplifier, and the recovery testbench at the crossings is the figure that the time constant serves.
