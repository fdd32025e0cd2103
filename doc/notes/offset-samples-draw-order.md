# Offset samples follow the netlist's device order

The offset_mismatch row moved from 5.80 mV (3 sigma plus the mean of 30 samples was -4.05 to 5.80 mV) to 5.16 mV (-5.16 to 4.70 mV) between the CI runs before and after the enable path of sar_driver changed, and the untrimmed goal from 5.92 to 5.28 mV. Sample 1 at tt went from 0.7936 to -0.5963 mV at VIN. The systematic offset stayed at 0.1134 mV.

## Cause

The kit draws the mismatch of each device as ngspice meets it in the flattened netlist. The top level instantiates sar_driver before sar_preamp and sar_latch, so the 16 devices that the new driver adds move every later draw, and each of the 30 samples gives the comparator other mismatch values. The samples are a fixed set of draws, and that set changed, not the comparator.

The run deck of sample 1 at tt from the CI run of `make check` after the change, run with ngspice by hand:

| Deck | input_offset_mv |
|---|---|
| as run, new driver | -0.596267 |
| old driver subcircuit in its place | 0.793603 |
| new driver, its instance moved after sar_bias | 1.46074 |
| old driver, its instance moved after sar_bias | 1.46073 |

With the driver's instance after the comparator, the old and the new driver give the same offset to 10 nV, so the driver does not move the offset itself.

## What follows

A change to any block netlisted before the comparator gives a new set of samples. The row's figure over 30 samples was 5.80 and 5.825 mV with the old and the new offset deck before this change and is 5.16 mV after it, so a step of that size in the row is not by itself a change of the circuit. No fix is made here.
