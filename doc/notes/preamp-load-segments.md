# Preamplifier loads in segments

Each load is drawn as four segments interleaved with the other load's. In the kit's model every res_high_po device has a contact head of about 0.72 kOhm (345.8 Ohm um over the effective width plus 0.156 um), so four segments of 16.5 um give about 69.6 kOhm against 66.7 kOhm for one piece of 66 um at tt, 4.3 % more, which would raise the gain and the time constant by as much. The segments are drawn 15.75 um long, which keeps the load within 0.2 %.

LVS adds the lengths of series resistors and compares the sum, and it reported 63 um in the layout against 66 um in the schematic. The schematic now lists the four segments of each load in series, and the preamplifier testbench on the schematic moved by less than 1 %:

| Corner | tau_ns, one piece | tau_ns, four segments | gain, one piece | gain, four segments |
|---|---|---|---|---|
| tt | 3.327 | 3.304 | 11.127 | 11.113 |
| ss_cold | 3.863 | 3.836 | 10.905 | 10.900 |
| ff_hot | 2.907 | 2.887 | 11.262 | 11.234 |
