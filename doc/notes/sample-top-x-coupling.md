# Top and x in the sampler layout

In the first draw of sar_sample the x reset and its dummy sat 5 um to the right of the top reset, so the metal 4 risers of top and x ran 5.6 um apart for 14 um to the cell's upper edge. The extracted cell (`signoff extract signoff/sar_sample.toml sar_sample`) held 0.26 fF from top to x. Capacitance from x to top acts in parallel with the bridge, and each femtofarad of it makes the LSB sub-array weigh 0.22 LSB too much at every carry into bm0, so this stray alone would have added about 0.06 LSB to the carry DNL.

## Fix

The x reset now sits 10 um from the top reset, at the end of the row, with its riser 10.6 um from that of top. The extracted cell holds no capacitance from top to x. The VCM strap between the two switches is 5 um longer, and the capacitance of top to VSS within the cell rose from 1.06 to 1.34 fF.
