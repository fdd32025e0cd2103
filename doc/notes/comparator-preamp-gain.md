# Comparator preamplifier: gain at ff_hot

A resistor-loaded lvt PMOS pair with 10 uA a side reached a gain of only about 9.2 at ff_hot with a fixed 5 uA bias in an earlier preamplifier testbench (not kept), while keeping the time constant near 4 ns at ss_cold. The gain is the product of gm/Id (about 14 at 125 C for a 300 um2 device) and the DC drop across the load, and that drop is capped by the low tail voltage of the lvt pair at ff_hot. A cascode was tried and failed for the same reason, because it went into triode at ff_hot. The fix has two parts. The pair bulk is tied to VDD, so the body effect raises the tail voltage at ff_hot. NMOS current sinks mirrored from vbp also take half of each branch current, so the load resistance can be higher for the same output common mode. The preamplifier testbench (benches/preamp.sp, schematic, with the bias cell) now gives a gain of 12.9 at ff_hot, 12.9 at tt and 12.4 at ss_cold.
