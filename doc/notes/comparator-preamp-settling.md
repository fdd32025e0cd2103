# Comparator preamplifier: settling time constant at ss_cold (open)

The preamplifier testbench measures the time constant from the 90 % to 99 % part of the response to a 1 mV differential step, with the latch in reset as load. This gives 4.5 ns at ss_cold, 4.0 ns at tt and 3.6 ns at ff_hot, which is over the 4 ns budget at ss_cold. The clamp and the fourth sink unit added about 0.25 ns at every corner. Lowering the load resistance would meet 4 ns but would drop the ff_hot gain below 10 with the bench bias. The recovery testbench shows full settling in the 77 ns window at all three corners, because the preamplifier output at the decision equals the gain times the 0.3 mV input to within 0.1 mV. This item is still open.
