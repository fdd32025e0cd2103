# Comparator latch layout: load on the preamplifier outputs

The drawn latch loads each preamplifier output with its own wiring. The extracted cell has 5.17 fF on inp and 5.14 fF on inn, of which 1.47 fF lies between them, 2.93 fF goes to VDD and about 0.64 fF to d1, d2 and tail. The preamplifier testbench carries the latch as its load, so the output time constant grows with it. The budget of the architecture is 4 ns.

| Corner | tau_ns, schematic latch | tau_ns, extracted latch |
|---|---|---|
| tt | 3.329 | 3.730 |
| ss_cold | 3.865 | 4.297 |
| ff_hot | 2.909 | 3.276 |

Both columns come from the preamplifier testbench in the crossings configuration (`signoff sim corners/crossings.toml preamp --corner CORNER -j 1`), the second with the layout key of sar_latch added in a scratch configuration, the other blocks as schematics and the array extracted. The time constant grows by about 0.083 ns for each femtofarad on both outputs, so the 0.135 ns left at ss_cold covers about 1.6 fF.

## Cause

Most of the load does not depend on how the tracks are drawn. In a trial cell without the input tracks (no LVS, capacitances read from Magic's extraction), every input device already had 0.59 fF from its gate to VDD, 0.16 fF each to its drain and to tail and 72 aF to the gate beside it, about 2.0 fF for each input. Alone that brings the time constant at ss_cold to about 4.03 ns.

Two other ways of drawing the input tracks were tried on the extracted cell:

- Tracks 1.2 or 1.6 um apart between the same shields gave 5.02 and 5.11 fF, because the longer stubs took back what the tracks gave up.
- Tracks without shields that change places on the axis gave 4.19 fF on inp and 4.07 fF on inn, but d1 and d2 then coupled 17.5 aF more into inn than into inp. With the 55 fF that each input carries in the latch testbench, their 1.7 V rise at the start of a decision puts about 0.5 mV between the inputs, more than the 0.29 mV that the latch must resolve.

The shielded tracks 0.4 um apart are kept, since they hold the couplings of d1, d2 and tail into inp and inn equal within 1.5 aF. The 4 ns budget at ss_cold cannot be met with the drawn latch alone, and the margin has to come from the preamplifier or its load resistance.
