# Preamplifier drawn: systematic offset

With the preamplifier extracted and the latch still a schematic, the systematic offset at VIN moves by 0.125 mV, more than the 0.1 mV that the drawn comparator may move it. The offset testbench at tt without mismatch (`signoff sim CONFIG offset --corner tt --samples 0`) gives:

| Configuration | input_offset_mv | comparator_offset_mv | injection_mv |
|---|---|---|---|
| converter, array extracted, preamplifier schematic | 0.1134 | 0.0938 | 0.0008 |
| converter with the preamplifier's layout key, both extracted | 0.2382 | 0.1938 | 0.0029 |
| the same with `--schematic`, every block schematic | 0.1107 | 0.0938 | 0.0038 |

The comparator offset moved by 100 uV, eight steps of the search.

## Cause

The shift follows the coupling between each output and its input device's gate, 9.5 fF from outp to inn (the top plate) and 9.4 fF from outn to inp (VCM), which Magic extracts from the pair's drain contacts (see the note on the drawn preamplifier's time constant). The run deck with the extracted preamplifier, edited by hand:

| Capacitors kept | input_offset_mv |
|---|---|
| all but the couplings from the outputs to the inputs | 0.1140 |
| the couplings from the outputs to the inputs only | 0.3749 |
| all | 0.2382 |

The two couplings are equal within 2 %, but the inputs are not: the top plate floats through the decisions and keeps what is coupled into it, while VCM is held by its source. The coupling scales with the pair's width and is present in any drawing of the pair, so the layout cannot remove it.

## Attempts

The coupling carries the kick of the latch's input devices, which arrives on both outputs as the latch clock rises, into both inputs of the pair. The inputs do not return alike, so a smaller kick gives a smaller shift. The latch's input devices were varied on both netlists (offset testbench at tt, no mismatch, schematic latch, preamplifier extracted against schematic):

| Input devices of sar_latch | Schematic (mV) | Preamplifier extracted (mV) | Shift (mV) |
|---|---|---|---|
| w=5 l=1, as drawn | 0.113 | 0.238 | 0.125 |
| w=3 l=1 | 0.113 | 0.238 | 0.125 |
| w=4 l=0.75 | 0.053 | 0.192 | 0.139 |
| w=2 l=0.5 | 0.008 | 0.054 | 0.046 |

Only the smallest devices bring the shift within 0.1 mV, and with them the latch testbench decides wrongly at every decision at ff_hot (0.25 LSB straight at the latch). A cascode on the pair's drains would keep the kick off the pair's gates, but with its gate on VSS it breaks the recovery at one crossing (note on the drawn preamplifier's time constant). None of these is kept.

## With the drawn latch

The drawn latch moves the offset the other way, by -0.045 mV on its own (note on the drawn latch's offset). With the sampler, the preamplifier and the latch all extracted, the offset testbench at tt gives 0.177 mV against 0.111 mV with every block as a schematic (`signoff sim signoff/sar_adc.toml offset --corner tt --samples 0`, with and without `--schematic`), a shift of 0.066 mV, within the 0.1 mV allowed. The preamplifier's part of it is still 0.125 mV. The search steps are 12.5 uV at the comparator, about 15 uV at VIN.

## Mismatch

The offset testbench over 30 mismatch samples at tt with the extracted preamplifier (`--samples 30`) gives a mean of -0.03 mV and a sigma of 1.20 mV, -3.61 to 3.56 mV as mean and 3 sigma, against -5.16 to 4.70 mV in the last run with the schematic. The untrimmed goal becomes 3.61 + 0.24 = 3.85 mV of 7 mV. The extracted netlist lists the pair's fingers, its dummies and the load segments as devices of their own, so the kit draws a new set of samples, and the change is not a change of the circuit.

With the sampler, the preamplifier and the latch all extracted, the same 30 samples give -4.84 to 5.82 mV (`signoff sim signoff/sar_adc.toml offset --corner tt`), so the untrimmed goal is 5.82 + 0.18 = 6.00 mV of 7 mV. The drawn latch adds its halves and dummies to the device list, which again gives new draws.

## With the cascodes

The cascodes keep the kick of the latch off the pair's gates. With every block drawn, the preamplifier with its cascodes and their gate bias, the offset testbench at tt gives 0.0076 mV against 0.0074 mV with every block as a schematic, a shift of 0.0002 mV, and the 30 samples give -3.87 to 4.29 mV, so the untrimmed goal is 4.30 mV of 7 mV (`signoff sim signoff/sar_adc.toml offset --corner tt`, with `--samples 0 --schematic` for the schematic).

