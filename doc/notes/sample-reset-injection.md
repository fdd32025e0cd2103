# Injection of the top reset

When the top reset opened at half cycle 5, its channel and overlap charge stepped the top plate against VCM with the plates still: -0.53 mV at tt, -0.35 mV at ss_cold and -0.76 mV at ff_hot (offset deck, extracted array with schematic blocks). Referred through alpha (0.827 at tt) the step alone was -0.64 mV at VIN, 0.55 LSB, more than the whole systematic offset of -0.53 mV that the offset deck measured at 20 uV resolution. The comparator's own part, about +0.1 mV at VIN, cancelled a little of it. The x reset stepped x by -0.32 mV at tt in the same way. A background calibration of the comparator offset, whose decision is taken with the reset still closed, could not see or remove this step.

## Fix

sar_sample now has a dummy NMOS on top and one on x, each with source and drain on its node and its gate on rst_b, the complement of rst from a minimum inverter inside the cell. The charge of each switch splits between its node and the VCM node, and the VCM node also carries the gate of the preamplifier's input device, so the dummies were sized by simulating the step rather than set at half of the switch. The step of the top plate against VCM, with the offset deck's timing cut short after the reset opens, gave these figures (schematic blocks, extracted array):

| Dummy on top, x | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -0.530 mV | -0.350 mV | -0.760 mV |
| 1.8, 0.9 um | -0.062 mV | -0.042 mV | -0.092 mV |
| 2.0, 1.0 um | -0.009 mV | -0.005 mV | -0.017 mV |
| 2.2, 1.1 um | +0.044 mV | +0.028 mV | +0.061 mV |
| 2.04, 1.04 um | +0.002 mV | +0.001 mV | 0.000 mV |

With 2.04 um on top the step stays within 6 uV at every corner and at the seven crossings of corners/crossings.toml, and x steps by at most 10 uV. x uses 1.02 um, half of the top dummy as its switch is half of the top switch. The offset deck prints the step at the comparator (injection_mv) and at VIN (injection_vin_mv) at each corner.
