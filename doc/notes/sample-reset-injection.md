# Injection of the top reset

When the top reset opened at half cycle 5, its channel and overlap charge stepped the top plate against VCM with the plates still: -0.53 mV at tt, -0.35 mV at ss_cold and -0.76 mV at ff_hot (offset deck, extracted array with schematic blocks). Referred through alpha (0.827 at tt) the step alone was -0.64 mV at VIN, 0.55 LSB, more than the whole systematic offset of -0.53 mV that the offset deck measured at 20 uV resolution. The comparator's own part, about +0.1 mV at VIN, cancelled a little of it. The x reset stepped x by -0.32 mV at tt in the same way. A background calibration of the comparator offset, whose decision is taken with the reset still closed, could not see or remove this step.

## Fix

sar_sample now has a dummy NMOS on top and one on x, each with source and drain on its node and its gate on rst_b, the complement of rst from a minimum inverter inside the cell. The charge of each switch splits between its node and the VCM node, and the VCM node also carries the gate of the preamplifier's input device, so the dummies were sized by simulating the step rather than set at half of the switch. The step of the top plate against VCM 60 ns after the reset opens, with the plates held at VIN, gave these figures (schematic blocks, extracted array). The sweep was made with a cut-down copy of the offset deck and the widths edited in spice/sar_sample.spice; the injection deck (benches/injection.sp, `signoff sim corners/crossings.toml injection`) makes the first and last rows again.

| Dummy on top, x | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -0.530 mV | -0.350 mV | -0.760 mV |
| 1.8, 0.9 um | -0.062 mV | -0.042 mV | -0.092 mV |
| 2.0, 1.0 um | -0.009 mV | -0.005 mV | -0.017 mV |
| 2.2, 1.1 um | +0.044 mV | +0.028 mV | +0.061 mV |
| 2.04, 1.04 um | +0.002 mV | +0.001 mV | 0.000 mV |

x uses 1.02 um, half of the top dummy as its switch is half of the top switch. With both, the injection deck gives a step of the top plate within 6 uV and of x within 10 uV at the three corners and the seven crossings of corners/crossings.toml (the deck without the dummies: -0.530, -0.351 and -0.758 mV on top at tt, ss_cold and ff_hot). The offset deck prints the step at the comparator (injection_mv) and at VIN (injection_vin_mv) in every run.
