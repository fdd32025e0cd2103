# Bias gate voltage low at ss_cold

The bias reference device is a pfet_01v8 of W=4 L=2, which the preamplifier tail repeats four times. At ss_cold it needs 1.33 V from source to gate at 3.6 uA, so vbp sits at 0.29 V. The NMOS pair of the core then has about 0.2 V of drain voltage, and the preamplifier tail shares the same small margin above saturation.

The convert, offset and wakeup benches meet their rows at ss_cold with this unit, so it is kept for now. A wider reference unit, with the tail units changed to match, is the fix if a later corner run shows the tail leaving saturation.
