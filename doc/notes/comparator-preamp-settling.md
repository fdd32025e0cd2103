# Comparator preamplifier: settling time constant

The preamplifier testbench (benches/preamp.sp, schematic) measures the time constant from the 90 % to 99 % part of the response to a 1 mV differential step, with the latch in reset as load. The budget is 4 ns at every corner, with a gain of 10 or more.

## Attempts

1. The first circuit had no overdrive clamp and sinks of three eighths of the branch current.
2. The overdrive clamp and the fourth sink unit (see the note on preamplifier overdrive) added about 0.25 ns at every corner, and the testbench was recorded at 4.5 ns at ss_cold, 4.0 ns at tt and 3.6 ns at ff_hot. Lowering the load resistance alone would meet 4 ns but would drop the gain at ff_hot below 10.
3. Before the third attempt the same testbench gave 5.17 ns at ss_cold, 4.44 ns at tt and 4.35 ns at ff_hot, with gains of 12.4, 12.9 and 12.9, and 5.12 ns at ss_cold (gain 12.8) once the bias unit was widened. The figures of the second attempt could not be reproduced with the testbench as committed. The tail now has five units in place of four, each side has five sink units, and the loads are shortened from 95 um to 66 um. The branch current rises by a quarter and the load falls by about a third, so the time constant falls by about a quarter and the gain by about 13 %.

## Result

Third attempt, preamplifier testbench, schematic:

| Corner | gain | tau_ns |
|---|---|---|
| tt | 11.13 | 3.35 |
| ss_cold | 10.91 | 3.90 |
| ff_hot | 11.26 | 3.34 |
| ss, 1.62 V, 125 C | 11.18 | 4.72 |
| ff, 1.62 V, 125 C | 10.58 | 3.59 |
| sf, 1.62 V, -40 C | 10.71 | 3.54 |
| sf, 1.62 V, 125 C | 11.15 | 4.30 |
| fs, 1.62 V, -40 C | 10.62 | 3.26 |
| fs, 1.62 V, 125 C | 10.48 | 4.02 |
| ff, poly high, 1.98 V, 125 C | 11.05 | 4.42 |

The budget is met at tt, ss_cold and ff_hot. Four crossings stay above 4 ns, the worst being 4.72 ns at ss, 1.62 V, 125 C. A sixth tail unit with 63 um loads gave 3.74 ns at ss_cold and 4.56 ns at that crossing, but it left the tail only 95 mV above saturation at sf, 1.62 V, -40 C, under the 100 mV of the bias headroom rule, so five units were kept.

The recovery testbench still makes every decision correctly, with a recovery error of 3.4 uV at tt, 12.1 uV at ss_cold and 1.2 uV at ff_hot. The noise testbench gives 169 uV at VIN at tt, 138 uV at ss_cold and 211 uV at ff_hot, against 270 uV. The offset testbench at tt gives -4.94 mV to 3.30 mV (mean and 3 sigma of 30 samples) and -0.47 mV without mismatch, 5.41 mV of the 7 mV goal. The power testbench gives 73.6 uW at tt, so the preamplifier now takes about 47 uW against its 36 uW share, with the total still under the 80 uW budget.
