# Comparator latch: state-dependent offset

The first latch drove a NAND SR latch straight from the StrongARM output nodes. One output node then fed a gate whose output was switching and the other a gate whose output was held, so the two nodes saw different Miller loads that depended on the stored bit. In an earlier form of the decision-time testbench, not kept, the same side won every evaluation at tt for a 2 mV input of either sign. Each output node now drives one identical skewed inverter, and the SR latch sits behind the inverters. The decision-time testbench (benches/latch.sp, schematic), whose 0.25 LSB input changes sign at every clock, now decides correctly at tt, ss_cold and ff_hot.
