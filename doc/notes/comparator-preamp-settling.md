# Comparator preamplifier: settling time constant at ss_cold (open)

The preamplifier testbench (benches/preamp.sp, schematic) steps the top plate by about 1 mV through the array, with the bias cell and with the latch in reset as load, and takes the time constant from the 90 % to 99 % part of the output step. It gives 5.2 ns at ss_cold, 4.4 ns at tt and 4.4 ns at ff_hot, which is over the 4 ns budget at all three. An earlier form of the testbench, not kept, gave 4.5 ns, 4.0 ns and 3.6 ns, and showed that the clamp and the fourth sink unit added about 0.25 ns at every corner. Lowering the load resistance would meet 4 ns, but with a fixed 5 uA bias it was estimated to drop the ff_hot gain below 10. The recovery testbench (benches/recovery.sp, schematic) shows that the preamplifier still settles in the 77 ns window. Its output at the first decision after an overdrive is within 4 uV at tt, 19 uV at ss_cold and 24 uV at ff_hot of its settled value, referred to the preamplifier input. This item is still open.
