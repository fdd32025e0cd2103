# Resolution of the offset deck

The offset deck ramped VCM in 0.2 mV steps at the comparator, so every offset it gave was a whole number of steps at the comparator: -0.4000 mV at tt and ss_cold and -0.6000 mV at ff_hot, each uncertain by half a step, 0.085 LSB at VIN. The model takes its comparator offset from that deck. The systematic offset of about -0.41 LSB left every mid-code input of the convert deck only 0.09 LSB from a transition, which the step could cover, and the agreement bench read 1 LSB at tt (codes 703 and 767) and at ss_cold (703 and 127), right at its limit.

## Fix

The deck now runs one coarse ramp of 32 decisions in 0.4 mV steps over +-6.4 mV, stops the transient after it, moves a DC source in series with VCM to the coarse flip and resumes with a fine ramp of 32 decisions in 20 uV steps over +-0.32 mV about it. The run takes as long as before (56 s at tt), because the two ramps together hold as many decisions as the old one. Near the flip the previous decision moves the next one by a few tens of microvolts, so 0 and 1 can alternate over a step or two. One of the 30 mismatch samples at tt did so (0 at step 16 after 1 at step 15), and a rule that asked for exactly one flip left it without a value. The flip is therefore taken as the middle of the band from the first 1 to the last 0, which may span at most three fine steps, and the deck prints the band's width (decision_band_uv).

The agreement bench now also runs the model's transitions and prints, for each of the eight inputs, its signed distance from the model's nearest transition, so that a difference of one code can be told from a near tie.

## Results

Offset deck, tt, extracted array with schematic blocks, before the reset dummies: -0.483 mV at VIN with 0.2 mV steps and -0.532 mV with the fine ramp (-0.44 mV at the comparator). With the reset dummies of sar_sample (doc/notes/sample-reset-injection.md) the systematic offset is +0.121 mV at tt (+0.10 mV at the comparator), +0.047 mV at ss_cold and +0.050 mV at ff_hot, and the eight convert inputs lie 0.40 to 0.46 LSB above the model's transitions at tt and ss_cold.
