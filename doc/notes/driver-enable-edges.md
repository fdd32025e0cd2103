# MSB-side plates pulled down at the enable edges

The MSB-side drivers are enabled by en, and both the pull-up and the pull-down of each plate are off while en is low. Two edges of en raced the trial code d10..d6.

At half cycle 6 the logic raised en and set d10 from two separate registers. If en had reached the drivers about 0.3 ns before d10, the pull-down of bm4 would have conducted while the other 16 units fell, and bm4 would have lost about 90 mV against the 50 mV it may lose. The cosimulated logic switches every output at once, so no converter testbench could show it.

When PD rises, and at every launch, en falls at the same edge at which d changes. In the driver en reached each pull-down gate (ng = nor(d, en_l)) three inverters after d, so ng pulsed high for a few hundred picoseconds and every MSB-side plate at VREF was pulled down before its driver turned off. At a launch from a held code with d10 low, d10 rises there as well, and the pull-up gate of bm4 (pg = nand(d, en_d)) pulsed low in the same way.

## Fix

The launch now loads d10..d6 with the MSB trial code (10000) while en falls, and d4..d0 are cleared as before. The code is masked by en through sampling, and at half cycle 6 en is the only MSB-side output that changes. The logic testbench checks that d10..d6 do not move from the launch to the first decision.

In sar_driver the enable is fast to turn off and slow to turn on. Each plate's gate logic now takes d through two inverters (d_s) and the enable in three forms:

| Signal | Gate | Turns the device on | Turns the device off |
|---|---|---|---|
| pg = nand(d_s, en, en_d) | pull-up | as en_d rises, two gates after en | as en falls |
| ng = nor(d_s, en_b, en_l) | pull-down | as en_l falls, three gates after en | as en_b rises, one gate after en |

d_s follows d two gates late, through pfets of L = 0.3 um, so a falling d reaches the pull-down gate after en_b has risen, and a rising d reaches the pull-up gate after en has fallen. The order at turn-on is unchanged: the pull-up of bm4 still turns on a gate before the pull-downs, and en_l still starts the soft start of bm3..be. The inverter that drives en_l down is now of minimum width, which delays the pull-downs a little further.

## Power-down current

With PD high (en and d low) the old gate logic held one short pfet_01v8 off with the full supply across it in each of the six NOR gates, in the inverter that drives en_d and in the inverter of the soft-start signal. At 125 C and the fast corner these devices leak far more than any other state of the driver. In the new disabled state en_b and en_l are both high, so ng's stack has two off pfets in series, and those two are drawn at L = 0.18 um. The inverters that drive d_s, en_d and late are long (L = 0.3, 0.25 and 0.25 um), since their pfets are the devices that are off with PD. The pfet of late was later cut to L = 0.18 um, because at 0.25 um it raised late too slowly at ss_cold (note on the soft start of the first trial too slow at ss_cold).

Split of the powerdown testbench's current by `scripts/powerdown_probe.py --split --window 5u:6u`, ff_hot, extracted array, other blocks schematic, routed logic netlist:

| Share | Before | After |
|---|---|---|
| current_ua of the testbench | 1.880 uA | 0.542 uA |
| analog blocks | 1.511 uA | 0.189 uA |
| sar_driver | 1.330 uA | 0.009 uA |
| sar_sample | 0.145 uA | 0.145 uA |
| sar_preamp and sar_bias | 0.035 uA | 0.035 uA |
| top-level buffers | 0.055 uA | 0.055 uA |
| logic cells | 0.314 uA | 0.298 uA |

With the pfet of late at L = 0.18 um, the powerdown testbench gives 0.5528 uA at ff_hot, and its split by the same script on the faster testbench (window 3.7 to 4.7 us) gives sar_sample 0.145 uA, sar_driver 0.019 uA, sar_preamp 0.019 uA, sar_bias 0.016 uA, the top-level buffers 0.055 uA and the logic cells 0.298 uA.

## Results

Modes testbench, extracted array, other blocks schematic, logic cosimulated. The drops are taken in the 100 ns after PD rises (pd_bm4_drop_mv) and after launch 4, which follows a conversion of code 1023 with VIN at 1015.5 LSB (launch_bm4_drop_mv, measured below the lower of VIN and the plate's held level). first_trial_pullup_ahead_ps is the time from the bm4 pull-up gate falling through VDD/2 to the first pull-down gate rising through it, at the first trial of launch 1.

| Corner | pd_bm4_drop_mv before | after | launch_bm4_drop_mv before | after | top at PD, least, before | after | first_trial_pullup_ahead_ps before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 81.1 | 0.22 | 68.5 | 4.44 | 0.519 V | 0.584 V | 28 | 121 |
| ss_cold | 83.3 | 0.28 | 63.5 | 4.66 | 0.514 V | 0.584 V | 55 | 214 |
| ff_hot | 73.2 | 0.08 | 68.2 | 3.50 | 0.528 V | 0.579 V | 15 | 78 |

The other MSB-side plates fell by 92 to 143 mV at PD and by 72 to 136 mV at the launch before the change, and by at most 0.28 mV and 4.75 mV after it. What remains at the launch is the charge that be, held at VSS, draws from VIN as the sampling gates close, which the other plates share through VIN. be itself still falls 10 to 15 mV below VSS at PD after the change (64 to 74 mV before), because the LSB plates are cleared while the top reset closes and be floats with the top plate.

The rows of the modes testbench were not moved by more than 4 mV at any of the three corners (top plate 0.082 to 1.446 V at ss_cold, x from 0.392 V at ff_hot to 1.816 V at ff_hot), and every code is exact. At ff_hot the convert testbench gives max_error_lsb = 0, the top plate from 0.148 to 1.340 V, x from 0.451 to 1.829 V and bm4_dip_mv = 43.1 (46.0 before). The drivers testbench gives driver_settling = 0.135 LSB (bm4 rising, 0.131 before), and the carries testbench carry_dnl = 0.053 LSB and carry_model_diff = 0.025 LSB.

The routed logic keeps its 33 flip-flops. The flow bench gives 28.55 ns of setup slack, 0.195 ns of hold slack, no route violation and 17.89 uW of logic power at tt, against 28.47 ns, 0.21 ns and 19.79 uW recorded before.
