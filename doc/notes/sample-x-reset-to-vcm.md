# Node x reset to VCM

Node x, the top plate of the LSB sub-array, was reset to VSS by an NMOS (W = 1 um) while the top plate was reset to VCM. The convert testbench (benches/convert.sp, extracted array) put x below VSS at every corner: -0.035 V at ss_cold and -0.037 V at fs, 1.62 V, -40 C, at half cycle 0, where the x reset closes as the LSB code is cleared and the sampling gates close, and by up to 17 mV through the MSB trials, where the bridge couples each top-plate step into x with about 3 % of its size. Below VSS the drain junction of the x reset switch is forward-biased. The lvt pull-ups of the LSB drivers had already removed a deeper dip of -0.13 V in the LSB trials (doc/notes/driver-lsb-node-below-vss.md), but neither remaining dip lies in the drivers.

## Fix

The x reset switch now connects x to VCM, with W = 2 um for 0.2 V of overdrive at ss_cold. Its gate stays on rst. The level to which x is reset never reaches the result, because the top plate is released at VCM with the LSB plates at VSS either way and the array is linear, so the codes and the bit weights do not change. x now sits near VCM while sampling and through the MSB trials, and rises in the LSB trials by up to 31/32 of VREF above it.

## Results

Convert testbench, extracted array, before and after:

| Corner | x_min_v before | x_min_v after | x_max_v after | max_error_lsb after |
|---|---|---|---|---|
| tt | -0.034 | 0.459 | 1.796 | 1 |
| ss_cold | -0.035 | 0.473 | 1.787 | 1 |

The least x now falls at half cycle 0 of the second conversion, which follows a code with LSB bits 11111, when x returns from near 1.8 V. x reaches 1.79 V at ss_cold, above VDD at 1.62 V. Only the drain of the x reset switch sees it, reverse-biased to the substrate, with its gate at VSS, so a row holds x_max_v under 1.95 V, the drain rating of the 1.8 V nfet. The weights testbench of the array gives the same worst carry DNL as before at each corner (0.0589 LSB at ff_hot).

The change was reviewed by hand against the specification and the plan before it was kept. The review found one small cost. Both reset switches now have their source on the VCM pin, so they open at the same rst level, and charge that the x switch puts on the undecoupled VCM node can reach the top plate through the top switch before it opens, by hand about 0.12 mV at VIN. The offset testbench, which contains the real sar_sample, measures it (doc/design_review.rst).

The crossings (`make crossings`, doc/crossings.md) give x between 0.457 V (ff, 1.98 V, 125 C, high poly) and 1.806 V (fs, 1.62 V, 125 C), with the conversion within 1 LSB at all seven. The preamplifier testbench's time constant rose by about 8 ps with the larger drain on x, which takes fs, 1.62 V, 125 C from 3.996 ns to 4.004 ns, just over its 4 ns budget.

## Planted fault

The circuit fault of the model rows drove the gate of the x reset from smp_b, so that x was held through the conversion. With x reset to VSS the offset testbench still ran under it, because x floated near VSS while sampling and the switch closed onto the same level. With x on VCM the switch now closes, half a cycle after the sampling instant, onto a level 0.6 V away, the top plate jumps through the bridge (about 18 mV by hand), and the first decision never flips within the offset ramp. The model bench then stops, which is no catch. The fault was replaced by a bridge one digit too long (9.10 um instead of 8.10 um in scripts/gen_cdac.py), which leaves every deck running and gives 93 missing codes and an SNDR of 50.0 dB at tt in the model bench.
