# LSB-side plates settled too slowly

The first run of the convert bench (benches/convert.sp, schematic) at tt gave a worst error of 4 LSB, with code 8 for an input at code 4. The inner nodes showed the 16-unit LSB plate (bl4) rising with a time constant of about 25 ns, so it had not settled when the latch fired 77 ns after the trial. Its driver had been sized for the 1/32 weight of the LSB side at the top plate, but the plate itself carries the same 2.1 pF as the 16-unit MSB plate, and a 16 LSB step still has to settle to 0.25 LSB.

The LSB drivers now use the sizes of the MSB side, weight for weight (6 um PMOS and 2 um NMOS on the 16-unit plate). The convert bench then gave a worst error of 1 LSB at tt, ss_cold and ff_hot.
