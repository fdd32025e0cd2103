# Comparator latch: power-down leakage at ff_hot

With clk held low and every device at 0.15 um, the latch drew 1.06 uA at ff_hot in the power-down testbench, which is above the 0.5 uA allowed for preamplifier and latch together. Changing only the tail switch to pfet_01v8_hvt brought this down to 0.79 uA, which still failed. Every latch device now has a length of 0.3 um or more, and the latch draws 0.5 nA at ff_hot. The worst decision time at ss_cold rose from 1.5 ns to 3.4 ns, well inside the 30 ns budget.
