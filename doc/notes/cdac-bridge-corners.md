# Bridge size and the MIM corners

The schematic bridge (8.04 um long, sized for the estimated wire loads) on the first drawn array gave an LSB sub-array of 29.98 LSB and a worst carry DNL of +1.05 LSB at tt (weights bench, extracted array). The first cut had VSS strips beside every x bus, so x had 179 fF to VSS. Sized for tt, the bridge then drifted with the corner:

| Bridge | Corner | LSB sub-array | carry_dnl_lsb |
|---|---|---|---|
| 8.35 um | tt | 31.09 LSB | -0.25 |
| 8.35 um | ss_cold | 31.21 LSB | -0.34 |
| 8.35 um | ff_hot | 30.94 LSB | -0.11 |

The extracted wiring is one netlist at every corner, while the MIM model follows the cap corner. The part of Cb that stands for the wiring on x is drawn as MIM, so it scales where the wiring does not, and the error grows with the capacitance from x to VSS.

The LSB gaps now hold two x buses and no VSS strip, and only the gap between the halves keeps the VSS strips between top and x. That brings x to 50 fF to VSS. The bridge was then sized again from the weights bench to 8.10 um, which gives (extracted array):

| Corner | LSB sub-array | carry_dnl_lsb |
|---|---|---|
| tt | 31.00 LSB | 0.006 |
| ss_cold | 31.04 LSB | -0.035 |
| ff_hot | 30.95 LSB | 0.057 |
