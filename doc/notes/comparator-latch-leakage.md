# Comparator latch: power-down leakage at ff_hot

With clk held low and every device at 0.15 um, the latch drew 1.06 uA at ff_hot with power-down high, which is above the 0.5 uA allowed for preamplifier and latch together. Changing only the tail switch to pfet_01v8_hvt brought this down to 0.79 uA, which still failed. Both figures come from an earlier power-down testbench that is not kept. Every latch device now has a length of 0.3 um or more. The leakage testbench (benches/leakage.sp, schematic, PD high and the clock stopped) gives 0.54 nA for the latch at ff_hot. The worst decision time at ss_cold rose from 1.5 ns to 3.4 ns in the earlier decision-time testbench. The decision-time testbench (benches/latch.sp, schematic) now gives 6.4 ns there, well inside the 30 ns budget.
