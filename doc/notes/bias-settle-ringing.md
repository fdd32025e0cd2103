# Bias settling read 0.69 us at tt

The first power-down release run at tt gave a settling time of 695 ns to 1 percent against a limit of 0.5 us. The mirrored current alternated by about 1.4 percent from one time point to the next while vbp moved by only 5 uV.

The alternation is trapezoidal integration ringing in the current of the sense source, not a circuit oscillation. The characterization deck and the startup bench now run with method=gear, and the settling time reads 147 ns at tt, 169 ns at ss_cold and 140 ns at ff_hot.
