# Bias gate voltage low at 1.62 V and -40 C

The bias reference device was a pfet_01v8 of W=4 L=2, which the preamplifier tail repeated four times. At ss_cold it needed 1.33 V from source to gate at 3.6 uA, so vbp sat at 0.29 V, and at sf with 1.62 V and -40 C it sat at 0.25 V. The preamplifier tail then had only 67 mV and 14 mV of Vds - Vdsat at those two points, against the 100 mV that the tail and every device of the bias core must keep at every corner and crossing.

The reference unit is now W=24 L=2. The tail uses the same unit (five of them since the preamplifier time constant was reduced, see the note on preamplifier settling), and the mirror device xp2 follows, so the mirror ratios are unchanged. Narrower units fell short: the bias testbench at sf, 1.62 V, -40 C gave a tail margin of 63 mV at W=8 and 97 mV at W=16 with four tail units.

The quarter-unit reference of the partial sinks (xref) was scaled too. At W=24 L=8 it coupled the fall of vbp into nb at power-up and pulled nb below VSS, and the settling time of the preamplifier current after PD fell rose to 600 ns at fs, 1.62 V, 125 C. It is W=12 L=4, which keeps the W/L of a quarter unit and settles within 0.45 us at every corner and crossing.

The bias testbench (benches/bias.sp, schematic, operating point with PD low) prints the margins (Vds - Vdsat, least over the core devices) and the settling time:

| Corner | vbp before (V) | tail_margin_mv before | core_margin_mv before | vbp now (V) | tail_margin_mv now | core_margin_mv now | settle_ns now |
|---|---|---|---|---|---|---|---|
| tt | 0.523 | 311 | 372 | 0.680 | 426 | 460 | 361 |
| ss_cold | 0.288 | 67 | 172 | 0.405 | 154 | 288 | 398 |
| ff_hot | 0.783 | 571 | 377 | 0.995 | 724 | 378 | 354 |
| ss, 1.62 V, 125 C | 0.447 | 189 | 259 | 0.640 | 324 | 408 | 444 |
| ff, 1.62 V, 125 C | 0.431 | 280 | 231 | 0.639 | 427 | 377 | 384 |
| sf, 1.62 V, -40 C | 0.250 | 14 | 133 | 0.372 | 103 | 254 | 384 |
| sf, 1.62 V, 125 C | 0.401 | 127 | 209 | 0.602 | 268 | 362 | 405 |
| fs, 1.62 V, -40 C | 0.328 | 235 | 209 | 0.448 | 326 | 327 | 353 |
| fs, 1.62 V, 125 C | 0.485 | 355 | 292 | 0.681 | 493 | 421 | 442 |
| ff, poly high, 1.98 V, 125 C | 0.852 | 652 | 364 | 1.032 | 773 | 365 | 423 |

The crossings are the corners of corners/crossings.toml. The least margin is now the tail at sf, 1.62 V, -40 C, 3 mV above the limit, where the input pair, with its bulk at VDD, leaves the tail node closest to VDD. A wider unit gains little there, because the tail is already close to weak inversion. With four tail units W=24 gave 113 mV, and the fifth unit costs about 10 mV through the larger current in the pair. With the five-unit tail the startup testbench gives ibias_ratio = 1 at tt, ss_cold and ff_hot, the powerdown testbench 0.69 uA at ff_hot and the power testbench 73.6 uW at tt (schematic). The powerdown figure at ff_hot moved between 0.37 uA and 3.44 uA over the steps of this change while the analog nodes stayed the same to the microvolt. The cause was the comparator's output latch starting at its metastable point and the old testbench's average of a rectified current, not the flip-flops of the gate netlist (see Power-down current and the comparator's output latch).
