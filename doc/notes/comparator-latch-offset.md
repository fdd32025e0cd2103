# Comparator latch: state-dependent offset

The first latch drove a NAND SR latch straight from the StrongARM output nodes. One output node then fed a gate whose output was switching and the other a gate whose output was held, so the two nodes saw different Miller loads that depended on the stored bit. In the decision-time testbench at tt the same side won every evaluation for a 2 mV input of either sign. Each output node now drives one identical skewed inverter, and the SR latch sits behind the inverters. The same testbench then decided correctly at tt, ss_cold and ff_hot.
