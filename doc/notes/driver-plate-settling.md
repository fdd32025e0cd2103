# Bottom plates short of VREF at the decision

Mid-code inputs just below a carry into bm0 converted to the code of the carry at sf, 1.62 V, -40 C. The convert testbench with its eight inputs replaced by 24.5, 27.5, 31, 31.5, 89.5, 95.5, 988.5 and 991.5 LSB (schematic blocks, extracted array) gave codes 32, 32, 32, 32, 96, 96, 992 and 992 there, an error of up to 8 LSB. At ss_cold the same run gave 32 for 31.5 and 96 for 95.5. The eight inputs of the convert testbench miss these codes, so its error stayed at 1 LSB.

## Cause

The pull-ups of bm2, bm1, bm0 and the extra unit were pfet_01v8 devices with only VREF of gate drive and their bulk at VDD, about 0.2 V above threshold when slow and cold. In the drivers testbench (benches/drivers.sp, schematic blocks, extracted array) at sf, 1.62 V, -40 C, 60 ns after its trial bm2 had reached 1.005 V and bm0 0.751 V, 20.8 and 12.0 LSB short at the top plate. The trial was then decided against a plate that was still rising, and every input up to 8 LSB below the carry read as the carry. The 60 ns budget had been checked for the 16-unit plate only.

The same testbench showed a second, smaller miss, and a run of it with the waveforms saved showed its cause. After the first trial of a full-scale input the top plate sits near 0.14 V, and the preamplifier's tail node recovers from that step over about 100 ns, pulling the top plate up by about 21 mV between 40 and 76 ns after the trial (fs, 1.62 V, 125 C). That current flows through the plate capacitors into the drivers that hold them, and bm3 stood 1.2 mV above VSS (0.26 LSB) at 60 ns.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| bm2 pull-up | pfet_01v8 W=1.5 L=0.15 | pfet_01v8_lvt W=10 L=0.35 | half of bm3, settles from VREF of gate drive |
| bm1 pull-up | pfet_01v8 W=0.75 L=0.15 | pfet_01v8_lvt W=5 L=0.35 | halved with the weight |
| bm0 and extra unit pull-ups | pfet_01v8 W=0.42 L=0.15 | pfet_01v8_lvt W=2.5 L=0.35 | halved with the weight |
| bl4 pull-up | pfet_01v8 W=6 L=0.15 | pfet_01v8_lvt W=10 L=0.35 | the same overdrive hazard on the LSB side |
| bl4 predriver NMOS | W=0.5 | W=1 | as bl2, which drives the same pull-up |
| bm3 pull-down and bypass | W=1 and W=2 | W=2 and W=4 | holds bm3 against the top plate's recovery |
| bm2 pull-down and bypass | W=0.5 and W=1 | W=1 and W=2 | halved from bm3 |
| bm1 pull-down and bypass | W=0.42 and W=0.84 | W=0.5 and W=1 | halved from bm2 |

The soft start of the first trial is unchanged: the pull-downs of bm3..be still fall through their poly resistors until the bypass turns on, so bm4 holds VREF as before. Every new pull-up is lvt and sized by weight from bm3, so a plate that rises after a 0 still outruns the falling plate above it.

## Results

Drivers testbench, schematic blocks, extracted array. settle_max_lsb is the worst error of any moving plate 60 ns after the clock edge of its trial, hold_max_lsb the worst of the plates that hold their level through a trial, and plate_min_v the least bottom-plate voltage from the first trial on.

| Corner | settle_max_lsb before | worst before | settle_max_lsb after | worst after | hold_max_lsb before | hold_max_lsb after |
|---|---|---|---|---|---|---|
| tt | 0.020 | bm4 rising | 0.020 | bm4 rising | 0.001 | 0.000 |
| ss_cold | 12.06 | bm2 rising | 0.002 | bm4 rising | 0.603 | 0.001 |
| ff_hot | 0.132 | bm4 rising | 0.132 | bm4 rising | 0.041 | 0.042 |
| ss, 1.62 V, 125 C | 0.184 | bm3 falling | 0.148 | bm4 rising | 0.054 | 0.055 |
| ff, 1.62 V, 125 C | 0.145 | bm3 falling | 0.138 | bm4 rising | 0.042 | 0.044 |
| sf, 1.62 V, -40 C | 20.78 | bm2 rising | 0.003 | bm4 rising | 0.510 | 0.000 |
| sf, 1.62 V, 125 C | 0.076 | bm3 falling | 0.070 | bm4 rising | 0.007 | 0.008 |
| fs, 1.62 V, -40 C | 0.020 | bm4 rising | 0.020 | bm4 rising | 0.001 | 0.001 |
| fs, 1.62 V, 125 C | 0.259 | bm3 falling | 0.198 | bm4 rising | 0.037 | 0.038 |
| ff, high poly | 0.114 | bm3 falling | 0.114 | bm4 rising | 0.044 | 0.044 |

Before the change bm1, bm0 and the extra unit also missed 0.25 LSB at ss_cold (3.31, 1.54 and 1.18 LSB) and at sf, 1.62 V, -40 C (9.36, 11.96 and 10.81 LSB). After it the worst plate at every hot corner is bm4 holding VREF through the first trial of a full-scale input, against the same recovery of the top plate, which its pull-up (pfet_01v8_lvt W=40) holds to 0.198 LSB at fs, 1.62 V, 125 C. plate_min_v is -0.152 V at sf, 1.62 V, -40 C after the change and -0.150 V before, from the held plates bl2 and bl1 while bl4 falls and bl3 rises. It lasts under 10 ns and is no rising plate losing to a falling one.

The mid-code run above gave every code exactly after the change, at sf, 1.62 V, -40 C and at ss_cold. The convert testbench (schematic blocks, extracted array) was run before and after:

| Corner | max_error_lsb | top_min_v | top_max_v | x_min_v | x_max_v | bm4_dip_mv |
|---|---|---|---|---|---|---|
| ss_cold, before | 1 | 0.085 | 1.381 | 0.473 | 1.787 | 32.6 |
| ss_cold, after | 0 | 0.084 | 1.378 | 0.471 | 1.807 | 33.3 |
| ff_hot, before | 1 | 0.145 | 1.343 | 0.457 | 1.730 | 45.4 |
| ff_hot, after | 1 | 0.143 | 1.340 | 0.457 | 1.739 | 46.0 |
| sf, 1.62 V, -40 C, before | 1 | 0.092 | 1.348 | 0.460 | 1.783 | 37.9 |
| sf, 1.62 V, -40 C, after | 0 | 0.092 | 1.345 | 0.457 | 1.797 | 38.6 |
| fs, 1.62 V, -40 C, before | 0 | 0.101 | 1.372 | 0.470 | 1.796 | 36.1 |
| fs, 1.62 V, -40 C, after | 0 | 0.101 | 1.369 | 0.469 | 1.830 | 36.2 |

The faster LSB-side pull-up raises the greatest x by up to 34 mV (fs, 1.62 V, -40 C), which leaves 0.12 V to the 1.95 V of the x_node_high row.

The power testbench gives 74.98 uW at tt after the change (69.59 uW from VDD, 5.38 uW from VREF), and the powerdown testbench 0.837 uA at ff_hot with the routed logic.
