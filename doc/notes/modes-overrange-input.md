# Top plate below VSS for an over-range input

The first trial moves the top plate to about VCM + alpha (VREF/2 - VIN), so an input above VREF takes it lower than any input in range. The last case of the modes testbench samples an over-range input after a conversion of code 0, with the MSB-side plates held at VSS, and runs through that sampling and its first trial. With 1.3 V there the top plate reaches -4.8 mV at ss_cold, and every code of the sequence is still right. The case lies outside the window of the rows, and the testbench prints its least and greatest top plate as overrange_top_min_v and overrange_top_max_v.

The input of that case is the parameter vover, which was swept with `signoff sim signoff/sar_adc.toml modes --corner CORNER --at vover=VALUES` (extracted array, other blocks schematic, logic cosimulated, with the enable path of the note on MSB-side plates pulled down at the enable edges):

| Corner | vover | overrange_top_min_v | overrange_top_max_v |
|---|---|---|---|
| tt | 1.30 V | 0.0187 | 1.285 |
| tt | 1.32 V | 0.0030 | 1.297 |
| tt | 1.33 V | -0.0048 | 1.303 |
| ss_cold | 1.28 V | 0.0125 | 1.516 |
| ss_cold | 1.29 V | 0.0039 | 1.525 |
| ss_cold | 1.295 V | -0.0005 | 1.529 |
| ss_cold | 1.30 V | -0.0048 | 1.533 |
| ff_hot | 1.30 V | 0.0708 | 1.115 |
| ff_hot | 1.38 V | 0.0124 | 1.159 |
| ff_hot | 1.40 V | -0.0022 | 1.170 |

The top plate stays within VSS and VDD for inputs up to 1.29 V at every corner run, and ss_cold sets that figure. The greatest top-plate voltage of the case stays at least 0.08 V under VDD at every point, so only the lower rail limits the input. The input range over which the top plate stays within the rails is therefore 0 V to 1.29 V, with VREF at 1.2 V.
