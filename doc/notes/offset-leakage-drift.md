# Top-plate leakage in the offset and preamplifier testbenches

Once the reset dummies were in sar_sample, the carries testbench put every transition level at ff_hot 0.175 LSB above the model's (T32 32.239 against 32.064 LSB, CI run of `signoff run signoff/sar_adc.toml`), and the crossings put the hot corners 0.125 to 0.175 LSB above it, while tt, ss_cold and the cold crossings agreed within 0.025 LSB. The preamplifier testbench's time constant rose by about 0.6 ns at every 125 C crossing at the same time (5.29 ns at ss, 1.62 V, 125 C, against 4.70 ns before).

## Cause

The top plate floats from the sampling instant on, and at 125 C the junctions on it leak to the substrate. With the reset opened and the plates held at VIN, the top plate falls against VCM by 0.038 mV in the 2 us after the reset's step and by 0.157 mV in 8 us at ff_hot (0.018 mV and 0.075 mV with the dummies taken out of sar_sample, whose source and drain junctions both sit on top), by 0.13 to 0.16 mV in 8 us at the 125 C crossings, and by under 3 uV at tt and at the cold corners (injection deck, benches/injection.sp, schematic blocks and extracted array). A conversion takes its decisions within 1.8 us of the sampling instant, but the offset deck's ramps put the flip 5 to 8 us after it, so the deck read the drift as offset, about 0.16 mV at the comparator at ff_hot, and the model carried it into every transition. The preamplifier testbench leaves the top plate floating for 1.1 us and took its 90 % to 99 % time constant against the output 300 ns after the step, so the drift of the input over those 300 ns added to the time constant.

## Fix

The offset deck now finds the flip by a binary search of the VCM shift, one decision a clock cycle from the first decision on, as in a conversion: ten decisions from +-6.4 mV to 6 uV at the comparator, stopping the transient after each decision to set the next shift. Its result is the middle between the highest shift that gave 0 and the lowest that gave 1, and it prints their distance (decision_band_uv). The deck's run is shorter than before, 40 s at tt against 56 s. With it the systematic offset at the comparator is +0.094 mV at tt, +0.006 mV at ss_cold and +0.206 mV at ff_hot, which the transition levels of the carries testbench match.

The preamplifier testbench now holds the output against the gain times the input of the moment, so the drift of the floating input no longer counts as settling. At tt the time constant moves from 3.36 to 3.33 ns, at ss, 1.62 V, 125 C from 5.29 to 4.27 ns and at ff, 1.98 V, 125 C with high poly from 5.23 to 3.87 ns (schematic blocks, extracted array).

The drift itself is about 20 uV/us at ff_hot, at most 0.04 mV (0.03 LSB) by the last decision of a conversion, and is left as it is.
