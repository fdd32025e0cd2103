# Bias gate voltage low at ss_cold

The bias reference device is a pfet_01v8 of W=4 L=2, which the preamplifier tail repeats four times. At ss_cold it needs 1.33 V from source to gate at 3.6 uA, so vbp sits at 0.29 V. The NMOS pair of the core then has about 0.2 V of drain voltage, and the preamplifier tail shares the same small margin above saturation.

The bias testbench (benches/bias.sp, schematic, operating point with PD low) prints these margins (Vds - Vdsat, least over the devices):

| Corner | tail_margin_mv | core_margin_mv |
|---|---|---|
| tt | 311 | 372 |
| ss_cold | 67 | 172 |
| ff_hot | 571 | 377 |

The least core margin is that of xn2 at every corner. At ss_cold the tail is below the 100 mV that the tail and the bias core must keep at every corner, although the convert, offset and wakeup benches still meet their rows there. The fix is a wider reference unit, with the tail units changed to match.
