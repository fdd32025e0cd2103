# LSB-side top plate below VSS (open)

The LSB sub-array has the same weak-pull-up hazard as the MSB side. After a 0 in bit 4, bl4 (16 units) falls through its NMOS with full VDD of gate drive while bl3 rises through a PMOS with only VREF of gate drive, so bl3 and x are dragged down together. The convert testbench (benches/convert.sp, schematic) prints the least voltage of x from the first START on:

| Corner | x_min_v |
|---|---|
| tt | -0.100 |
| ss_cold | -0.140 |
| ff_hot | -0.049 |

The dip lasts about ten nanoseconds, and the LSB drivers were not changed along with the MSB side. At these levels the junction of the x reset switch stays far from conduction, and x does not drive the comparator, but x leaves the range of VSS to 1.2 V that the architecture gives it. No row covers x yet. The mend would follow the MSB side, with an lvt pull-up on bl3 or a slower fall of bl4.
