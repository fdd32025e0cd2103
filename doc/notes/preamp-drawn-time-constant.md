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

## What it did to the converter

With the drawn preamplifier in every converter bench, the carries bench at ss_cold put the transition into code 512 0.28 LSB above the model's (carry_dnl 0.25 LSB, carry_model_diff 0.27 LSB), and `make crossings` found the same at ss, 1.62 V, 125 C (0.30 and 0.27 LSB), fs, 1.62 V, 125 C and ff, 1.98 V, 125 C with high poly resistance. That transition is set by the first decision, which follows the MSB trial, whose plates settle last because of the drivers' soft start. The preamplifier then has the rest of the half cycle to settle, which a 5.7 ns time constant does not give it. With the 16 fF on each output that do not couple to an input removed by hand from the extracted netlist, the carries bench gave 0.10 and 0.075 LSB at ss_cold; with the couplings to the inputs removed instead, 0.20 and 0.175 LSB. The recovery testbench made five wrong decisions at two hot crossings, because the drawn preamplifier moved the comparator offset above the 0.3 mV residue of that testbench (0.33 mV at the comparator at ff, 1.98 V, 125 C, high poly resistance).

## Attempts

1. The drawn cell as it stands: 5.03, 5.66 and 4.49 ns at tt, ss_cold and ff_hot, 6.25 ns at ss, 1.62 V, 125 C.
2. An lvt pmos cascode on each drain of the pair, gate on VSS, which takes the pair's drain capacitance off the outputs. With w=3 l=0.5 the schematic gives 2.04, 2.27 and 2.58 ns, gain 11.7, 11.6 and 11.0. At fs, 1.62 V, 125 C the gain falls to 9.80 and the recovery testbench reads 355 uV against 240 uV, because the cascode holds the loaded input device's drain high in an overdrive and drives it into deep triode. A wider cascode (w=6 and 10) lowers its source and brings the recovery to 109 and 94 uV there, but leaves the cascode in triode at that crossing, where the time constant rises to 4.26 and 5.32 ns. The output common mode runs from 0.36 V at ss_cold to 0.56 V at ff_hot, which leaves a cascode with its gate on VSS no window at that crossing.
3. Input devices of sar_latch at w=2 l=0.5 in place of w=5 l=1, which take about 30 fF of gate off each output. The schematic time constant falls from 3.33 to 2.98 ns at tt, so the drawn cell would still be over 4 ns, and with the smaller devices the latch testbench decides wrongly at every decision at ff_hot.
4. The cascode of attempt 2 at w=4.5 l=0.5, with a sixth sink unit a side. The sinks then take 60 % of the branch current and the output common mode falls by a fifth (0.30 V at ss_cold, 0.46 V at ff_hot, 0.43 V at fs, 1.62 V, 125 C), which gives the cascode 0.18 V at that crossing and leaves the pair 0.38 V. On the schematic, with the drawn latch as load, the recovery testbench reads 4 to 63 uV with no wrong decision and the gain is 10.5 to 11.6 at the three corners and the seven crossings. The drawn cell gives 3.35, 3.76 and 3.98 ns at tt, ss_cold and ff_hot (`signoff run signoff/sar_preamp.toml`), and its outputs carry 11.3 fF of wiring each, against about 27 fF before. This is kept.

5. The cascode of attempt 4 at the crossings: `make crossings` with the drawn cell gave 4.95 ns at ss, 1.62 V, 125 C, 4.70 ns at ff, 1.62 V, 125 C, 5.78 ns at fs, 1.62 V, 125 C and 5.57 ns at ff, 1.98 V, 125 C with high poly resistance, and the carries bench missed at the last (carry_dnl 0.204 LSB, carry_model_diff 0.125 LSB) and by 0.001 LSB at the first. At 125 C the cascode's threshold falls while the output common mode rises, so with its gate on VSS it is left near 0.2 V and n1's capacitance comes back onto the output. The gates now sit on cg, which a quarter bias unit (xlift) feeds into eight load segments: 0.12 V at ss_cold, 0.15 V at tt and 0.20 V at ff_hot, rising with temperature as the bias current does. With seven segments (an ideal lift of 0.15 V on the extracted netlist gave the same) the carries bench still read 0.154 LSB at ff, 1.98 V, 125 C with high poly resistance; with nine the gain fell to 10.02 at fs, 1.62 V, 125 C; eight give 0.103 LSB and a gain of 10.21 there (extracted netlist of attempt 4 with the bias added by hand). The drawn cell with the bias gives 3.29, 3.75 and 3.17 ns at tt, ss_cold and ff_hot (`signoff run signoff/sar_preamp.toml`).

## What follows

The row is met on the drawn cell at the three corners. The crossings record gives the time constant and the converter rows at the crossings with every block drawn.
