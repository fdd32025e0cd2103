# Comparator latch: NMOS input too slow at low common mode

An NMOS-input StrongARM (nfet_01v8_lvt, 3 um2) was tried first. With the partial current sinks the preamplifier output common mode lies between about 0.4 V and 0.65 V, and at 0.35 V the latch made no decision within the cycle at tt and ss_cold. At 0.5 V and ss_cold it took 38 ns against a 30 ns budget. These figures come from an earlier form of the decision-time testbench that is not kept. The input pair was changed to pfet_01v8_lvt (5 um2) with a PMOS tail and reset to VSS. The decision-time testbench (benches/latch.sp, schematic) feeds a 0.25 LSB input through the load resistance and capacitance of the preamplifier at common modes of 0.35 V, 0.5 V and 0.65 V. Its worst decision time is now 6.4 ns at ss_cold, 2.3 ns at tt and 1.5 ns at ff_hot.
