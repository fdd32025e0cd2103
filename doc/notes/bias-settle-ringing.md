# Bias settling read 0.69 us at tt

The first power-down release run at tt gave a settling time of 695 ns to 1 percent against a limit of 0.5 us. The mirrored current alternated by about 1.4 percent from one time point to the next while vbp moved by only 5 uV.

The alternation is trapezoidal integration ringing in the current of the sense source, not a circuit oscillation. The bias testbench (benches/bias.sp) and the startup bench therefore run with method=gear. The bias testbench reads the supply current of the preamplifier, which is the load of the bias, and prints the time from PD falling until that current stays within 1 percent of its final value (schematic):

| Corner | settle_ns |
|---|---|
| tt | 202 |
| ss_cold | 215 |
| ff_hot | 330 |

At ff_hot the last part of this time is not the bias itself. The preamplifier's sink reference node (nb) is charged by a quarter-unit device into the gates of the eight long sink devices, and until the sinks conduct the preamplifier outputs sit near their clamp, and the supply current is a few percent higher.
