# Top plate below VSS while the plates switch

The first trial drives bm4 (16 units) from VIN to VREF and bm3..be (the other 16 units) from VIN to VSS. In the first circuit the pull-up of bm4 was a pfet_01v8 of W=6 with only VREF of gate drive, and the pull-downs had the full VDD. For a high input the pull-downs won: bm4 followed the top plate down while the other plates fell, and the top plate fell by far more than the 0.45 V of the settled step. The convert testbench at tt (benches/convert.sp, schematic) gave top_min_v = -0.184 V and a fall of bm4 of 688 mV (bm4_dip_mv, the largest fall of bm4 below its sampled value in the first half cycle, here in conversion 7 at code 1019).

## Fix

- The pull-up of bm4 is a pfet_01v8_lvt of W=40 L=0.35 in four fingers, driven by a NAND with wider devices, and the pull-downs are enabled one gate later.
- In the first trial bm3..be fall through res_high_po resistors scaled to their plates, about 13 ns at tt. A soft-start delay (116 kOhm of poly into about 0.5 pF of NMOS gate) raises the signal late about 40 ns after the enable, which turns on a bypass transistor across every resistor for the rest of the conversion. Later falls are therefore as fast as before.
- The pull-up of bm3 is a pfet_01v8_lvt of W=20 as well. After a 0 in bit 9 bm4 falls while bm3 rises, and with the plain W=3 pull-up bm3 was dragged below VSS, so the convert testbench at ss_cold gave top_min_v = -0.036 V in conversion 5 (code 511).

A first version put a resistor in every pull-down, bm4 included, and had no bypass. It held the top plate above VSS, but every later fall then went through the resistors, which left bm4 and bm3 short of 0.25 LSB within the half cycle at ss_cold (plate waveforms of the convert testbench).

The fast rise of bm4 now lifts the other plates through the top plate while their pull-downs act only through the resistors, so the greatest top-plate voltage rose from 1.11 V to about 1.40 V, at the start of conversion 2 (code 4). That is 0.21 V under the lowest VDD.

## Results

Convert testbench, schematic, with the widened bias unit and the five-unit preamplifier tail:

| Corner | top_min_v | top_max_v | bm4_dip_mv | max_error_lsb |
|---|---|---|---|---|
| tt | 0.089 | 1.397 | 43.8 | 1 |
| ss_cold | 0.073 | 1.409 | 33.8 | 1 |
| ff_hot | 0.138 | 1.371 | 53.0 | 1 |
| sf, 1.62 V, -40 C | 0.080 | 1.373 | 39.6 | 1 |
| fs, 1.62 V, -40 C | 0.090 | 1.400 | 41.0 | 0 |

bm4 stays within 53 mV of its sampled value at every corner run, the most at ff_hot, where the low poly resistance speeds the soft fall. The least top-plate voltage is now the settled level after the first trial of conversion 7 (code 1019), which the array sets for a nearly full-scale input. The rows top_plate_low and top_plate_high hold the range at every corner.
