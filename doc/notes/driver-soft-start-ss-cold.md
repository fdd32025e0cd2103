# Soft start of the first trial too slow at ss_cold

## Failure

After the enable path of the note on MSB-side plates pulled down at the enable edges, a CI run of `make check` on a clean clone failed driver_settling at ss_cold: 0.845 LSB against 0.25 LSB, at the rise of bm4 in the first trial of the second conversion. bm3, bm2 and bm1 fell 0.42, 0.32 and 0.16 LSB short of VSS at the same trial, and carry_model_diff rose from 0.025 to 0.075 LSB at ss_cold, still within its 0.1 LSB. tt and ff_hot were unchanged. The enable change had been run through the drivers testbench at ff_hot only.

## Cause

bm3 to be fall through their poly resistors in the first trial until late rises and bypasses them. late is an inverter on soft, the enable through about 58 ns of RC. With PD, soft is high and the pfet of that inverter is off with the whole supply across it, so it had been made long (W/L = 1.4/0.25 um in place of 0.84/0.15 um) to cut its leakage at ff_hot. At ss and -40 C the pfet_01v8 of L = 0.25 um is far weaker than its W/L says, and late took 18 ns to rise while soft fell through the inverter's threshold, against about 10 ns before. It reached VDD/2 about 57 ns after the trial, where it had reached it 45 ns after, so the plates were still on their resistors 60 ns after the trial, where the testbench reads them.

The drivers testbench also still raised d10 at half cycle 6 with en, as the logic did before the MSB trial code was loaded at the launch.

## Fix

The pfet of late is now W/L = 1.4/0.18 um. Its off current at ff_hot is 7.6 nA, against 146 nA at 0.84/0.15 um and 0.03 nA at 1.4/0.25 um (a DC operating point of the single device, Vgs = 0, Vds = -1.98 V). The testbench now raises d10 at each launch, behind en, as the logic does.

Settling at ss_cold with the pfet of late at each size, drivers testbench run deck of `signoff sim signoff/sar_adc.toml drivers --corner ss_cold` edited by hand, extracted array, other blocks schematic:

| pfet of late, W/L in um | settle_max_lsb | settle_bm3_fall_lsb |
|---|---|---|
| 0.84/0.15 (before the enable change) | 0.003 | 0.001 |
| 1.4/0.25 | 0.845 | 0.418 |
| 2.8/0.25 | 0.539 | 0.282 |
| 4.2/0.25 | 0.492 | 0.266 |
| 1.4/0.2 | 0.136 | 0.067 |
| 2.1/0.2 | 0.112 | 0.029 |
| 1.0/0.18 | 0.040 | 0.010 |
| 1.4/0.18 | 0.029 | 0.007 |

## Results

The figures before the fix come from the failed CI run, and those after it from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER -j 1` with the fix and the new testbench, both with the extracted array and the other blocks as schematics:

| Bench, corner | Figure | Before the fix | After |
|---|---|---|---|
| drivers, ss_cold | driver_settling | 0.845 LSB | 0.034 LSB |
| drivers, ff_hot | driver_settling | 0.135 LSB | 0.132 LSB |
| carries, ss_cold | carry_model_diff, carry_dnl | 0.075, 0.050 LSB | 0.025, 0.0002 LSB |
| modes, ss_cold | top plate least and greatest, pd and launch bm4 drop | 0.0816 V, 1.4455 V, 0.275 mV, 4.66 mV | 0.0816 V, 1.4457 V, 0.275 mV, 4.66 mV |
| powerdown, ff_hot | current_ua | 0.5425 uA | 0.5528 uA |

The carries testbench finds its levels to 0.05 LSB, so carry_dnl moves by one step.

At the seven crossings of corners/crossings.toml, outside CI (`signoff sim corners/crossings.toml drivers modes --corner ...`, same sources), driver_settling is at most 0.202 LSB (fs, 1.62 V, 125 C; 0.198 LSB in the crossings record made before the enable change), the modes testbench keeps the top plate from 0.089 to 1.447 V and x from 0.392 to 1.826 V, and bm4 drops at most 0.31 mV at PD and 5.02 mV at the launch (fs, 1.62 V, -40 C).
