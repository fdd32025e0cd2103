# Resolution of the offset deck

The offset deck ramped VCM in 0.2 mV steps at the comparator, so every offset it gave was a whole number of steps at the comparator: -0.4000 mV at tt and ss_cold and -0.6000 mV at ff_hot, each uncertain by half a step, 0.085 LSB at VIN. The model takes its comparator offset from that deck. The systematic offset of about -0.41 LSB left every mid-code input of the convert deck only 0.09 LSB from a transition, which the step could cover, and the agreement bench read 1 LSB at tt (codes 703 and 767) and at ss_cold (703 and 127), right at its limit.

## Fix

The deck first kept its ramp and added a fine one: 32 decisions in 0.4 mV steps over +-6.4 mV, then the transient stopped, a DC source in series with VCM moved to the coarse flip, and 32 decisions in 20 uV steps followed about it. Near the flip the previous decision moves the next one by a few tens of microvolts, so 0 and 1 alternated over up to four fine steps in some of the 30 mismatch samples, and a rule that asked for exactly one flip left one sample without a value in the CI run. The two ramps also put the flip 5 to 8 us after the sampling instant, where the leaking top plate had drifted at 125 C (doc/notes/offset-leakage-drift.md). The deck now finds the flip by a binary search of the VCM shift from the first decision on, ten decisions from +-6.4 mV down to 6 uV at the comparator, and takes the middle between the highest shift that gave 0 and the lowest that gave 1. Both agree in every one of the 30 mismatch samples at tt (decision_band_uv of 12.5 uV, one search step).

The agreement bench now also runs the model's transitions and prints, for each of the eight inputs, its signed distance from the model's nearest transition, so that a difference of one code can be told from a near tie.

## Results

Offset deck, tt, extracted array with schematic blocks, before the reset dummies: -0.483 mV at VIN with 0.2 mV steps and -0.532 mV with the fine ramp (-0.44 mV at the comparator). With the reset dummies of sar_sample (doc/notes/sample-reset-injection.md) and the binary search, the systematic offset is +0.113 mV at VIN at tt (+0.094 mV at the comparator), +0.007 mV at ss_cold and +0.257 mV at ff_hot. The 30 mismatch samples at tt give a mean of +0.88 mV and a 3 sigma of 4.93 mV, so offset_mismatch is 5.80 mV and the untrimmed offset goal 5.92 mV of 7 mV (`signoff sim signoff/sar_adc.toml offset --corner tt`).

Since the search runs at a 0.5 ns maximum step (note Run time and time step of the offset deck), the systematic offset at ff_hot is +0.288 mV at VIN, while tt and ss_cold are unchanged. The 30 mismatch samples give a mean of +0.876 mV and a 3 sigma of 4.949 mV, so offset_mismatch is 5.825 mV and the untrimmed offset goal 5.94 mV (`signoff sim signoff/sar_adc.toml offset --corner tt --samples 30`). The flip moves by about one 12.5 uV search step at the comparator with the time step, twice the resolution of the search.
