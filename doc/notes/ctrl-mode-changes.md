# Top plate below VSS at mode changes

A conversion that ends with START low closed the top reset at the same rising edge at which the logic cleared d. Every MSB-side plate at VREF then fell to VSS at full driver speed while the reset switch had only begun to conduct, and the top plate followed them below VSS for a few nanoseconds. PD raised in the middle of a conversion did the same asynchronously, since the drivers stayed enabled (en was the inverse of smp) and d was reset to zero. The convert testbench holds START high, so it never met either case.

## Fix

The MSB-side plates no longer return to VSS at the end of a conversion. After a conversion that starts no new one, d10..d6 hold the code until the next launch clears them with the sampling gates closing, and d4..d0 are still cleared at the edge at which the x reset closes, as before. en is now a register of its own. It is low while PD is high and while sampling, and high from half cycle 6 until the next launch. With PD the MSB-side drivers therefore turn off, and their plates float with their charge while the top reset closes. They meet VIN again at the next sampling, which is the only place where the MSB-side plates move down with the top reset closing. The LSB drivers stay on throughout.

## Results

Modes testbench (single-shot conversions at 1023.5, 0.5 and 1023.5 LSB, PD raised in half cycle 17.5 of a conversion at 1015.5 LSB and held for 1.04 us, a conversion at 4.5 LSB 1 us after PD falls, a conversion at 0.5 LSB and an over-range sampling of 1.25 V), extracted array, other blocks schematic, logic cosimulated, before and after the change to the logic:

| Corner | top_min_v before | top_min_v after | top at PD before | top at PD after | x_min_v before | x_min_v after | overrange_top_max_v |
|---|---|---|---|---|---|---|---|
| tt | -0.0228 | 0.0963 | -0.0148 | 0.522 | 0.313 | 0.396 | 1.257 |
| ss_cold | -0.0196 | 0.0804 | -0.0164 | 0.514 | 0.333 | 0.410 | 1.492 |
| ff_hot | -0.0160 | 0.1411 | -0.0072 | 0.529 | 0.314 | 0.396 | 1.091 |
| sf, 1.62 V, -40 C | -0.0240 | 0.0883 | -0.0177 | 0.524 | 0.307 | 0.395 | 1.358 |
| fs, 1.62 V, -40 C | not run | 0.0974 | not run | 0.528 | not run | 0.409 | 1.490 |

Before the fix the least top-plate voltage fell about 2 ns after the DONE edge of the conversions at code 1023. After it, the least value falls in the first two trials of a conversion near full scale, as in the convert testbench, and the largest downward step at a sampling edge (0.5 LSB after a held code 1023) leaves the top plate at 0.216 V or more. The greatest top-plate voltage (1.448 V at fs, 1.62 V, -40 C), the greatest x (1.794 V at ff_hot) and the over-range figure did not change by more than 6 mV at any corner run both ways, and neither did the codes. At ff_hot the inputs at 0.5 and 4.5 LSB convert to 1 and 5 with the old logic and the new.

When PD rises, d and en fall together, and en reaches the gate of each MSB pull-down (ng = nor(d, en_l)) three inverters later than d does. With that gate (ng4) probed in the same testbench, it pulses to between 1.25 V (sf, 1.62 V, -40 C) and 1.88 V (ff_hot), and bm4 falls by 70 to 84 mV from VREF (pd_bm4_drop_mv) before its driver turns off. The top plate stays above 0.51 V there, but the pulse is a race in the driver. It would be removed by an enable path that is fast to turn off and slow to turn on, for example en_l taken from a NAND of en and the delayed enable, so that the pull-down gate sees en fall one gate after d at most. The same pulse occurs at every launch, where d is cleared and en falls at one edge. Both races, and the one between d10 and en at half cycle 6, have since been removed in the logic and in the driver, as described in the note on MSB-side plates pulled down at the enable edges. The modes testbench now prints the drop of bm4 at PD and at a launch, each held to 10 mV by a row of its own.

The routed logic has one flip-flop more for en. The flow bench gives 28.47 ns of setup slack, 0.21 ns of hold slack, no route violation and 19.79 uW of logic power at tt, against 17.71 uW recorded for the logic before the change.

The convert testbench at tt (extracted array) still gives max_error_lsb = 1, top plate from 0.0999 to 1.369 V and x from 0.459 to 1.796 V, and the wakeup testbench at tt gives max_error_lsb = 0.

## Power-down current

With PD high the MSB-side drivers are now disabled, and in that state their gate logic leaks more at ff_hot. The powerdown testbench at ff_hot (extracted array, other blocks schematic, routed logic netlist) gives current_ua = 1.738, against 0.84 uA recorded before the change, and the limit is 5 uA. Split per cell by the powerdown probe script, sar_driver takes 1.330 uA of it and the logic cells 0.315 uA. An operating point of sar_driver alone at ff_hot gives 1.35 uA from VDD with en low and 0.48 uA with en high and d low. The difference is the off pfet_01v8 devices of the six NOR gates (en_l high, about 0.145 uA each) and of the inverters on en_b and soft. The enable path that removed the races holds these gates in a state with two off pfets in series, and the driver's share is now 0.009 uA of 0.542 uA.
