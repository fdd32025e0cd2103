# Sampling instant of the sampled-error testbench

The first runs of the sampled-error testbench (benches/sample.sp, extracted sar_sample with schematic neighbours) read the six MSB-side plates where rst crossed VDD/2 on its way down. At tt the rising step gave 2.8 LSB: bm4 stood at 1.19678 V and the other plates within 0.3 mV of it, against 1.2 V, although every plate had been within 1 uV of VIN since 200 ns after the step. The falling window of that draft lacked its rst edge.

## Cause

The rst edge reaches the top plate through the gate of the top reset while the switch still conducts, and the plates follow top through the array, since the sampling gates hold them only with the tracking time constant of about 15 ns. Halfway down the edge, top and the plates had moved down together by about 3 mV. A common step of top and the plates does not change the charge that the top plate keeps when the reset opens. What remains after the edge, with the opposite edge of the dummy on rst_b, is the injection step that the offset deck measures with the plates still (injection_mv), so it does not belong to this row.

A read at the instant rst leaves VDD by 1 mV still gave 0.055 LSB at tt with a 0.1 ns print step, because that instant falls inside the first time step of the edge and the plates are interpolated across it.

## Fix

The deck finds the instant at which rst leaves VDD by 1 mV and reads the plates 1 ns earlier, at the end of tracking, where only the tracking error is left. `signoff sim signoff/sar_sample.toml sample -j 1`, extracted sar_sample:

| Corner | Rising step | Falling step |
|---|---|---|
| tt | 0 LSB | -0.00010 LSB |
| ss_cold | 0 LSB | -0.00009 LSB |
| ff_hot | 0.00128 LSB | -0.00012 LSB |

The deck still sees a short track. With the reset opened 31, 46 and 77 ns after the step instead of 385 ns, it gave 65.5, 22.1 and 2.9 LSB for the rising step at tt. The deck runs at a 1 ns maximum step, which moves the figures by less than 1e-4 LSB against a 0.1 ns step, and takes about 3 s of ngspice a corner.
