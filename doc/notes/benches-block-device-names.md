# Testbenches that named devices inside a drawn block

With the drawn preamplifier in the converter's configuration, two testbenches stopped with an ngspice error at every crossing of `make crossings` and every corner of the noise testbench: the bias testbench read the tail unit's operating point as `@m.xpreamp.xt1.msky130_fd_pr__pfet_01v8[vdsat]`, and the noise testbench summed the noise of the load resistors as `onoise_total_r.xpreamp.xr1.rbody`. The extracted netlist of a drawn block keeps the schematic's net names but numbers its devices afresh, and the loads had already become four segments each.

## Fix

Neither testbench reads a device inside a drawn block now.

- The bias testbench takes the tail margin as VDD less v(xpreamp.tail), less the vdsat of xp1 in sar_bias, which is the same unit as a tail unit at the same gate voltage and current. On the schematic at sf, 1.62 V, -40 C the old and new readings are 103.14 and 103.21 mV, at ss, 1.62 V, 125 C 323.68 and 323.77 mV, and at ff, 1.62 V, 125 C 426.91 and 427.02 mV.
- The noise testbench checks that a poly resistor makes noise on a load segment of its own with 1 pF, whose sqrt(kT/C) it prints (poly_noise_uv, 73.9 uV at ff_hot, where kT/C gives 74 uV), and no longer prints the loads' share of the output noise.
