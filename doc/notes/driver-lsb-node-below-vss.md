# Node x below VSS

The LSB sub-array had the weak-pull-up hazard of the MSB side. After a 0 in bit k the plate of bit k falls through its NMOS with full VDD of gate drive, while the plate of bit k-1 rises through a PMOS with only VREF of gate drive. With plain pfet_01v8 pull-ups the falling plate won. After a 0 in bit 4, bl4 pulled x down, and x dragged bl3 and the held plates bl2..bl0 well below VSS. The convert testbench (benches/convert.sp, extracted array) gave x_min_v = -0.129 V at ss_cold, after the 0 in bit 4.

## Fix

Every LSB plate that can rise while a heavier plate falls has a pfet_01v8_lvt pull-up sized after the MSB side:

| Plate | Pull-up | Falls against it |
|---|---|---|
| bl3 (8 units) | lvt, W=20 L=0.35, two fingers, as bm3 | bl4, NMOS W=2 |
| bl2 (4 units) | lvt, W=10 L=0.35 | bl3, NMOS W=1 |
| bl1 (2 units) | lvt, W=5 L=0.35 | bl2, NMOS W=0.5 |
| bl0 (1 unit) | lvt, W=4 L=0.35 | bl1, NMOS W=0.42 (minimum, strong for two units) |

The predrivers of bl3..bl0 were widened for the larger gates. bl4 keeps its pfet_01v8 of W=6 because it never rises against a falling plate. The pull-downs are unchanged. The rising plate now keeps pace with the falling one.

A slower pull-down edge was not used. It would weaken the held plates or need a gate ramp on every pull-down, and at the start of a conversion (below) a slower fall lets the x reset take more charge from x.

## Results

Convert testbench, extracted array:

| Corner | x_min_v | x_lsb_min_v | x_msb_min_v | top_min_v | top_max_v | max_error_lsb |
|---|---|---|---|---|---|---|
| tt | -0.034 | -0.006 | -0.016 | 0.100 | 1.369 | 1 |
| ss_cold | -0.035 | -0.005 | -0.017 | 0.085 | 1.381 | 1 |
| ff_hot | -0.023 | -0.006 | -0.015 | 0.145 | 1.343 | 1 |
| sf, 1.62 V, -40 C | -0.034 | -0.005 | -0.016 | 0.092 | 1.348 | 1 |
| fs, 1.62 V, -40 C | -0.037 | -0.005 | -0.016 | 0.101 | 1.372 | 0 |

x_lsb_min_v is the least x over the LSB trials (half cycles 16 to 25) and x_msb_min_v over the MSB trials (half cycles 5 to 16). Over the LSB trials x now stays within 6 mV of VSS, against -129 mV before. Those few millivolts fall as the LSB trials begin, while x still sits near its level from the MSB trials. The power testbench gives 74.9 uW at tt (69.5 uW from VDD, 5.4 uW from VREF), up from 73.6 uW. The powerdown testbench gives 0.695 uA at ff_hot, unchanged.

## Open

The row x_node_low is still missed, for two reasons outside the drivers.

At half cycle 0 the x reset closes in the same instant as the LSB code is cleared and the sampling gates close. The LSB plates fall and the MSB plates jump to VIN, which pulls the top plate and, through the bridge, x down faster than the reset switch can hold x. x undershoots and then recovers through the switch. This sets x_min_v at every corner run (conversion 8 after code 1019, or conversion 2 at ff_hot, half cycle 0 in both). The likely cure is to close the x reset only after the plates have moved.

x is reset to VSS while the top plate is reset to VCM, and the bridge couples every later step of the top plate into x with about 3 % of its size. For an input near full scale the first trial moves the top plate down by 0.52 V at ss_cold (top_min_v), so x sits 17 mV below VSS through the MSB trials (x_msb_min_v). No driver can remove this. It needs x to be reset above VSS or held in reset through the MSB trials, and both change the sampling scheme of the architecture.

Both dips were later removed by resetting x to VCM instead of VSS (doc/notes/sample-x-reset-to-vcm.md).

bl4 later got an lvt pull-up as well, because a plain pfet with only VREF of gate drive settles too slowly when slow and cold (doc/notes/driver-plate-settling.md).
