Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below was shown with a failing case, and the plan was changed to close it. Rows 11 and 12 were found in the review of the first circuit, and rows 13 to 17 by one more reviewer, who saw the specification and the revised plan and worked by reading and hand calculation. Row 18 is a change made to the plan after the circuit was built, and row 19 came from its review by one more reviewer, who saw only the specification, the plan and the change and worked by hand. Rows 20 to 24 came from the review of the converter once every row of the specification was met, which ran conversions ending with START low, PD at several phases, over-range inputs and transition sweeps at the carries on transistors outside CI, and rows 25 and 26 were met while mending rows 20 and 23. The mend of rows 20, 23 and 24 was then given, with the specification and the plan alone, to one more reviewer, who worked by hand and found rows 27 to 29. The review of the mended converter, on landed netlists and logic and transistor runs outside CI at up to four corners, raised rows 27, 25 and 22 again, the last with an input of 1.3 V, and they were mended then. Rows 30, 34, 35 and 36 were met while drawing the comparator and the sampler, and rows 31 to 33 came from the review of the preamplifier's cascodes by one more reviewer, who saw only the specification, the plan and the change and worked by hand. The last column names the bench or run that covers the case now, or says why none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one enable for all eleven drivers, the LSB bottom plates floated while sampling. A conversion that ended with LSB bits 11111 left them at VREF, x was reset under them, and the next conversion carried that charge (+1 to +10 LSB back to back).
     - serious
     - The LSB drivers stay on through sampling and power-down, and d4..d0 are cleared at the start of sampling, so the LSB plates sit at VSS while x is reset. Only the MSB-side plates and the extra unit go high-impedance.
     - convert bench, back to back with START high, codes 703, 4, 127, 256, 511, 512, 1019, 767 in that order (sar_adc:spec:function_tt at tt, and at ss_cold and ff_hot in the conversion row)
   * - 2
     - The offset budget did not close: the lvt PMOS pair was too small, its gate capacitance attenuates the top plate, the latch offset was missing, and the systematic offset is counted twice by the goal. A 5 x 5 um unit gives alpha near 0.5 and more than 7 mV.
     - serious
     - Unit 8 x 8 um (133 fF), input pair 300 um2 or more a device, preamplifier gain 10 or more, latch input devices 3 um2 or more, systematic offset 0.5 mV or less. Every figure is referred to VIN through alpha measured in the same run.
     - offset bench, 30 fixed-seed samples at each corner (offset_mismatch) and the systematic row at tt (offset_systematic)
   * - 3
     - DAC and preamplifier settling were stacked in one half cycle, and a large residue (ss_cold, VIN = 0 puts the top plate near 1.05 V) could leave the preamplifier limiting into the next decision.
     - moderate
     - The trial changes at the rising edge and the latch fires half a cycle later. Preamplifier output time constant 4 ns or less. Overdrive recovery is budgeted at 0.25 LSB.
     - convert bench at ss_cold (code 256 after 127), in the conversion row; sar_preamp's own row preamp_time_constant on the drawn cell (row 30)
   * - 4
     - The bias line of 10 uW was below what two 5 uA branches draw at 1.8 V.
     - moderate
     - Bias budget 20 uW, total about 80 uW.
     - power bench at tt (active_power)
   * - 5
     - The power-down current left out the leakage of the control logic. The cosimulated logic draws nothing, while about 30 flip-flops and 80 kit gates leak 1.6 to 3.2 uA at ff_hot.
     - serious
     - The powerdown bench simulates a gate netlist of sar_ctrl in the kit's cell SPICE, first from Yosys and now the routed netlist of the flow (``make all``). Analog share 1.5 uA.
     - powerdown bench at every corner (powerdown_current), with the routed netlist of the OpenROAD flow since it exists (0.837 uA at ff_hot, doc/flow.md)
   * - 6
     - PD released asynchronously near a CLK edge could leave the sequencer in a partial state, and unused states had no exit.
     - moderate
     - Two-flop reset synchroniser with asynchronous assert and synchronous release. PD reaches the bias directly and is high during power-up. Unused states return to idle.
     - logic bench (logic_bench): PD released at eight points of one clock period, and the unused sequencer states deposited mid-conversion with START low and high. Icarus reset test (logic_reset) on the RTL and on the Yosys gate netlist. Both in doc/logic_testbench.md.
   * - 7
     - DOUT was documented as valid until the next DONE, but PD clears it.
     - moderate
     - DOUT is documented as valid until the next DONE or until PD rises.
     - logic bench (logic_bench): PD raised in each of the 28 half cycles of a conversion, DOUT and DONE checked low at once
   * - 8
     - The kit's random MIM mismatch gives a 3 sigma DNL of about 0.5 LSB or more with 5 x 5 um units.
     - moderate
     - 8 x 8 um units. DNL from extracted ratios budgeted at 0.15 LSB, and a model Monte Carlo over the MIM mismatch as a make target outside CI.
     - model bench (dnl_max, dnl_min, missing_codes) with the weights of the extracted array at every corner, and ``make model-mc``, 200 MIM mismatch samples at tt, all within 0.5 LSB with no missing code (doc/model_mc.md)
   * - 9
     - The comparator noise was budgeted at the comparator input, but alpha scales it up at VIN, so 250 uV there gave less than 58 dB.
     - moderate
     - Preamplifier noise 200 uV rms or less at its input, 270 uV at VIN, about 59 dB at tt.
     - model bench (sndr, and the stretch row sndr_typical at tt), with the comparator noise from the noise deck and kT/C noise of the sampling capacitance
   * - 10
     - A stray capacitance from an LSB bottom plate to the top plate changes that plate's weight without changing any MIM value. 2.5 fF from bl4 to top makes its weight 16.6 LSB, so DNL is +0.6 LSB at 15 to 16 and -0.6 LSB at 31 to 32, while a model built from the extracted MIM values alone reports an ideal array.
     - serious
     - Every bit weight of the model is taken from the complete extracted netlist of the array, node-to-node strays included: each bottom plate is stepped, the top-plate response is measured and normalised to the response to a VIN step.
     - weights bench on the extracted array, the array's own row weights_carry_dnl in signoff/sar_cdac.toml (worst major-carry DNL within 0.15 LSB at every corner), and the layout fault tests/faults/layout_bl0_beside_top.patch, which runs the bl0 wire under the top bus and is caught by that row. The model bench takes every bit weight from its own run of the weights deck at its corner and carries them into dnl_max, dnl_min and missing_codes.

   * - 11
     - In the convert bench at tt, conversion 7 (VIN at code 1019), the pull-downs of bm3..be acted 2.5 ns after sampling ended while bm4 still floated. bm4 followed the top plate down to about 0.4 V, and the top plate reached -0.18 V at tt and -0.27 V at sf, 1.62 V, -40 C. The plan's argument that the two equal groups keep the top plate within the rails ignored a floating plate.
     - serious
     - The pull-up of bm4 is an lvt PMOS (W = 40, L = 0.35) and the pull-downs are enabled one gate later. In the first trial bm3..be fall through poly resistors scaled to their plates, and a delayed enable bypasses the resistors for the rest of the conversion. bm3 has an lvt pull-up as well, so that it holds when bm4 falls after a 0 in bit 9. The convert bench reports the least and greatest top-plate voltage from the first START on.
     - convert bench, top_min_v and top_max_v from the first START on, held within VSS and VDD by the project's rows top_plate_low and top_plate_high at every corner, and at the seven crossings in the crossings record (``make crossings``, doc/crossings.md)
   * - 12
     - The bias reference unit (pfet_01v8, W = 4, L = 2) needs 1.33 V of gate drive at ss_cold, so vbp is 0.29 V and the preamplifier tail keeps 67 mV of Vsd - Vdsat at ss_cold and 34 mV at sf, 1.62 V, -40 C (311 mV at tt).
     - moderate
     - The reference unit is widened to W = 24, L = 2, and the preamplifier tail repeats it five times. The tail keeps 103 mV at sf, 1.62 V, -40 C, its least margin, and 154 mV at ss_cold.
     - bias testbench (benches/bias.sp, tail_margin_mv and core_margin_mv) at the seven crossings in the crossings record. At tt, ss_cold and ff_hot it was run by hand (154 mV at ss_cold, the least), outside CI
   * - 13
     - Capacitance from x to top acts in parallel with the bridge, but the first sizing rule added only 1/31 of the stray on x. Each femtofarad of it makes the LSB sub-array weigh 0.22 LSB too much, so the DNL would be -0.22 LSB at all 31 carries into bm0.
     - serious
     - The bridge is one unit plus 1/31 of the capacitance from x to ground, less every capacitance from x to top, sized from the weights bench on the extracted array. Top and x run apart with a VSS shield between them.
     - weights bench on the extracted array, the array's own row weights_carry_dnl
   * - 14
     - Turning the bm4 pull-up on first does not hold bm4, because that PMOS has only VREF of gate drive (0.1 to 0.2 V above threshold at ss_cold) against NMOS pull-downs with about 1 V. A lumped model of the first circuit still took the top plate to -0.04 to -0.11 V at ss_cold, and fs at 1.62 V, -40 C was worse.
     - serious
     - bm4 stays within about 50 mV of VREF while the other plates fall (row 11): a stronger lvt pull-up and a slow first-trial fall of the other plates.
     - convert bench top_min_v at every corner, and at the crossings sf and fs at 1.62 V in the crossings record
   * - 15
     - The offset budget used one device's sigma for the pair, and left out the latch pair (6.9 mV over a gain of 10) and the injection of the top reset switch. By hand the goal reached about 6.9 mV of 7.
     - moderate
     - Budget corrected. The first circuit measures 5.14 mV over 30 samples, so no circuit change was made. A larger margin against the scatter of a 30-sample sigma (about 13 %) would need a higher preamplifier gain or a larger latch pair.
     - offset bench, 30 fixed-seed samples at each corner, and the untrimmed offset goal
   * - 16
     - The array's row at 0.25 LSB and a 3 sigma MIM mismatch of 0.31 LSB at the MSB transition add to 0.56 LSB, above 0.5. The kit's older ngspice MIM model carries a 2.8 % coefficient, which would give a 3 sigma DNL of 1.9 LSB in a Monte Carlo that loaded it.
     - moderate
     - The array's row is 0.15 LSB. The MIM Monte Carlo runs the weights deck through ``signoff sim --samples``, which loads the models that sign-off uses.
     - weights bench, the array's own row weights_carry_dnl, and ``make model-mc``, which runs the weights deck through ``signoff sim --samples 200`` and the model on every sample (doc/model_mc.md)
   * - 17
     - "No bottom-plate wire crosses top or x" cannot be drawn, because the centre units' plates must leave the array and common centroid puts bm4 units on both sides of them.
     - moderate
     - Bottom plates leave on metal 2 beneath the plates, which shield them, and each plate may have at most 0.1 fF to top or x beyond its own units (0.025 LSB).
     - weights bench on the extracted array, and the layout fault that runs a bottom-plate wire beside the top wire
   * - 18
     - Node x, reset to VSS, fell below VSS at every corner: -0.035 V at ss_cold and -0.037 V at fs, 1.62 V, -40 C at half cycle 0, where its reset closes as the LSB code clears, and by up to 17 mV through the MSB trials, where the bridge couples each top-plate step into x. Below VSS the drain junction of the x reset switch is forward-biased.
     - moderate
     - x is reset to VCM (NMOS W = 2 um). The reset level of x never reaches the result, so the weights and codes are unchanged, and x now runs from near VCM up to about 1.8 V, which only the reverse-biased drain of its switch sees.
     - convert bench, x_node_low and x_node_high at every corner (doc/notes/sample-x-reset-to-vcm.md)
   * - 19
     - With both reset switches on the VCM pin, they open at the same rst level, and channel and overlap charge of the x switch (about 1 fC) can pass through the still-closed top switch onto the top plate, about 0.12 mV at VIN by hand, which takes the hand budget of the untrimmed offset from 6.9 to 7.1 mV.
     - low
     - None at first. The offset bench, which holds the real sar_sample, measured the systematic offset unchanged at -0.48 mV at tt with its 0.2 mV steps. The dummy on x of row 23 now takes that charge back at its source.
     - offset bench, offset_systematic, offset_mismatch and injection_mv, and the untrimmed offset goal

   * - 20
     - A conversion at code 1023 that ends with START low: at the DONE edge d was cleared while the top reset closed, every plate at VREF fell to VSS at full driver speed, and the top plate dipped to -24 mV at sf, 1.62 V, -40 C, -23 mV at tt, -20 mV at ss_cold and -16 mV at ff_hot. PD raised mid-conversion cleared d in the same way, asynchronously. The convert bench holds START high, so no row saw it.
     - serious
     - The MSB-side code is held after a conversion that starts no new one, and cleared only at the next launch, with the sampling gates closing. d4..d0 are still cleared as x is reset. en is a register of its own, low with PD and while sampling, so with PD the MSB-side plates float with their charge while the top reset closes (doc/notes/ctrl-mode-changes.md).
     - modes bench (single-shot conversions ending in codes 1023 and 0, PD raised mid-conversion and released, a conversion 1 us after PD falls), rows modes_top_low, modes_top_high, modes_x_low and modes_x_high at every corner and in the crossings record; logic bench and reset test for the held code and en
   * - 21
     - The offset deck ramped VCM in 0.2 mV steps at the comparator, so the model's offset was a whole step (-0.4000 mV at tt and ss_cold), uncertain by 0.085 LSB at VIN, while the -0.41 LSB systematic offset left every mid-code convert input 0.09 LSB from a transition. The agreement read 1 LSB at tt (codes 703 and 767) and ss_cold (703 and 127).
     - moderate
     - The flip is found by a binary search of VCM over ten decisions from the first one on, to 6 uV at the comparator (row 26 gives the reason for the search over a ramp). The agreement bench prints each input's distance from the model's nearest transition (doc/notes/offset-resolution.md).
     - offset bench (offset_systematic, offset_mismatch, and the model's offset at every corner); agreement bench (model_agreement)
   * - 22
     - Sampling 1.25 V (over range) after a code-0 conversion takes the top plate to about 1.5 V at ss_cold, within 0.1 V of VDD, because the sampling gates move the plates before the top reset conducts fully. At 1.3 V the top plate reaches 1.533 V at the sampling edge and -6.2 mV at the first trial at ss_cold, with every code right.
     - low
     - None inside the input range. The over-range case of the modes bench now samples 1.3 V after code 0. The top plate stays within the rails for inputs up to 1.29 V at every corner (1.29 V at ss_cold, 1.32 V at tt and 1.38 V at ff_hot, swept with the modes bench), and the datasheet gives 0 to 1.29 V as the input range over which it does (doc/notes/modes-overrange-input.md).
     - modes bench, overrange_top_min_v and overrange_top_max_v at every corner, figures that no row holds (-4.8 mV and 1.533 V at ss_cold)
   * - 23
     - When the top reset opened at half cycle 5, its charge stepped the top plate by -0.53 mV at tt (-0.35 mV at ss_cold, -0.76 mV at ff_hot) against VCM with the plates still, -0.64 mV at VIN at tt, more than the systematic offset. A background calibration, whose decision is taken with the reset closed, could not remove it. The same charge of the x switch is the term of row 19.
     - serious
     - A dummy NMOS on top (W = 2.04 um) and one on x (W = 1.02 um), source and drain on the node and gate on the complement of rst, sized by simulating the step. The step was within 6 uV at every corner and crossing with the schematic sampler (doc/notes/sample-reset-injection.md). With the drawn sampler it is -0.020 mV at VIN at tt (offset bench), against 0.004 mV with every block as a schematic. The disturbance of the calibration decision by the tracking current comes with the calibration and is not covered yet.
     - offset bench, injection_mv and injection_vin_mv in every run, and offset_systematic; injection deck (benches/injection.sp) at the three corners and seven crossings, outside CI
   * - 24
     - Mid-code inputs at sf, 1.62 V, -40 C: 24.5 to 31.5 LSB all converted to 32, 89.5 to 95.5 to 96 and 988.5 to 991.5 to 992, and code 32 was 1.3 LSB wide at ss_cold. The pull-ups of bm2, bm1, bm0 and the extra unit were standard-vt PMOS with VREF of gate drive, and bm0 had reached 0.917 V 77 ns after its trial. The settling budget had been checked for the 16-unit plate alone, and the convert bench's eight inputs avoid the codes below a carry into bm0.
     - serious
     - Every MSB-side pull-up and the bl4 pull-up are lvt, sized by weight, and the pull-downs of bm3, bm2 and bm1 are doubled against the recovery of the top plate after the first trial (doc/notes/driver-plate-settling.md).
     - drivers bench, row driver_settling (every plate, rising and falling, within 0.25 LSB of its weight 60 ns after its trial); carries bench, rows carry_dnl (codes 32 and 512, the codes above the carries into bm0 and bm4, within 0.15 LSB of 1 LSB wide) and carry_model_diff (transitions 32, 33, 512 and 513 within 0.1 LSB of the model's); all at every corner and in the crossings record. The widths of the carry codes 31 and 511 are held by the model's DNL rows only and not measured on transistors
   * - 25
     - When PD rises, d reaches the gate of each MSB pull-down three inverters before en turns it off, so that gate pulses high and bm4 falls by 70 to 84 mV before its driver turns off. The same pulse occurs at every launch, where d is cleared and en falls at one edge.
     - low
     - The enable of sar_driver is fast to turn off and slow to turn on: each gate takes d two gates late, the pull-downs turn off one gate after en and on three gates after it, and the pull-ups turn off with en itself. bm4 now drops at most 0.28 mV at PD and 4.66 mV at a launch after code 1023, where it dropped 83.3 and 68.5 mV. The disabled gates hold two off pfets in series, which also cut the power-down current at ff_hot from 1.88 to 0.54 uA (doc/notes/driver-enable-edges.md).
     - modes bench, rows modes_pd_bm4_drop and modes_launch_bm4_drop (each at most 10 mV) at every corner, with the drop of every MSB-side plate printed; powerdown bench, powerdown_current

   * - 26
     - With the reset dummies in place, the carries bench put every transition level at ff_hot 0.175 LSB above the model's, and the hot crossings 0.125 to 0.175 LSB above. The floating top plate leaks at 125 C (0.157 mV against VCM 8 us after the reset opens at ff_hot, about twice as much as without the dummies), and the offset deck's ramps put the flip 5 to 8 us after the sampling instant, where a conversion decides within 1.8 us, so the deck read the drift as offset. The preamplifier testbench, with its input floating, counted the same drift as settling, about 1 ns at the 125 C crossings.
     - moderate
     - The offset deck searches from the first decision on, as a conversion decides. The preamplifier testbench holds its output against the gain times the input of the moment (doc/notes/offset-leakage-drift.md).
     - carries bench, row carry_model_diff at every corner and in the crossings record (0.026 LSB at worst); preamplifier testbench in the crossings record

   * - 27
     - The MSB trial code (d10) and the MSB-side enable (en) now come from separate registers at the edge of half cycle 6, where the plan applied the code one gate after the drivers turned on. If en reaches the drivers 0.3 ns before d10, the pull-down of bm4 conducts for 0.3 ns while the other 15 units fall, and bm4 drops about 90 mV by hand, against the 50 mV it may lose. en came from the smp register through a gate before the change, so the same race was there before it.
     - moderate
     - The launch loads d10..d6 with the MSB trial code, which en masks through sampling, so en alone changes at half cycle 6, and the enable path of row 25 turns the pull-ups on a gate before the pull-downs. The cosimulated logic switches every output at once, so no converter bench sees the routed logic's skew (doc/notes/driver-enable-edges.md).
     - logic bench, row logic_bench: a change of d10..d6 from the launch to the first decision counts as a failure. The convert bench prints the dip of bm4 at the first trial (bm4_dip_mv) and the modes bench how far the bm4 pull-up turns on ahead of the first pull-down there (first_trial_pullup_ahead_ps) at every corner, but no row sets a limit on either. No converter bench simulates the skew between the routed logic's outputs
   * - 28
     - PD raised early in a conversion lets the reset pull the top plate to VCM while the MSB-side plates float, so they follow it: with VIN = 0 the top falls from about 1.05 V, and the plates at VSS go to about -0.43 V by hand, which forward-biases the drains of their pull-downs.
     - low
     - None. The top plate itself stays between its start and VCM, the charge is a fraction of a picocoulomb, and the next sampling sets the plates again.
     - modes bench, top_min_v and top_max_v; the bottom plates are not printed
   * - 29
     - The offset deck's binary search spans +-6.4 mV at the comparator and takes 1.4 us from its first decision to its last, over which the top plate leaks 28 uV at ff_hot. A trim that moved the flip beyond the span would leave the search on a limit.
     - low
     - None now. A search that never sees both decisions prints no offset, and the largest offset of the 30 mismatch samples is 4.8 mV at the comparator. The drift is that of a conversion, whose last decision falls 1.5 us after the sampling instant.
     - offset bench, offset_mismatch and offset_systematic

   * - 30
     - Drawn and extracted, the preamplifier carried about 27 fF more on each output than its schematic, 9.5 fF of it from the gate edges of the input pair to its drain contacts, which the kit's model leaves to extraction. Its output time constant rose from 3.3 to 3.8 ns to 5.0 to 5.7 ns at the three corners (6.7 ns at ss, 1.62 V, 125 C). The first decision, which follows the soft-started MSB trial, moved the transition into code 512 by 0.28 LSB at ss_cold (carry_dnl 0.25 LSB, carry_model_diff 0.27 LSB), and the recovery testbench made wrong decisions at two hot crossings.
     - serious
     - An lvt pmos cascode (W = 4.5, L = 0.5 um) on each drain of the pair keeps the pair's drain and its coupling off the outputs, a sixth sink unit a side lowers the output common mode for the cascodes' headroom, and the cascode gates sit on cg, a quarter bias unit into eight load segments, 0.12 V at ss_cold to 0.20 V at ff_hot (doc/notes/preamp-drawn-time-constant.md). The drawn cell gives 3.29, 3.75 and 3.17 ns at tt, ss_cold and ff_hot.
     - sar_preamp's own row preamp_time_constant (signoff/sar_preamp.toml); carries bench, rows carry_dnl and carry_model_diff at every corner and in the crossings record; recovery testbench in the crossings record. The 4 ns budget still misses at four crossings (4.11 to 4.74 ns), listed in signoff/pending
   * - 31
     - With the cascode gates on VSS, the cascode's drain-source voltage is its own threshold less the output common mode, which falls by 0.2 to 0.3 V from -40 to 125 C and is 0.18 V at fs, 1.62 V, 125 C, about 40 to 74 mV above saturation by hand. The trim of the background calibration raises one output by up to the gain times its range.
     - moderate
     - The cascode gate bias of row 30, which rises with temperature. It leaves the cascode 0.29 V at fs, 1.62 V, 125 C and the pair 0.27 V there (schematic), with a gain of 10.21 (extracted).
     - preamplifier testbench (gain and time constant) and recovery testbench in the crossings record. The trim's effect on the headroom comes with the calibration and is not covered yet
   * - 32
     - The sixth sink unit raises the sinks' share of the offset, and the latch's input common mode is about 90 mV lower. Neither was in the offset budget.
     - low
     - None. By hand the sinks add about 0.1 mV at the input (their gm is about a seventh of the pair's), and the cascodes' mismatch divides by the pair's intrinsic gain. The 30 samples with every block drawn give -3.87 to 4.29 mV at tt and an untrimmed goal of 4.30 mV.
     - offset bench, offset_mismatch and offset_systematic, and the untrimmed offset goal
   * - 33
     - In an overdrive with the top plate low, the cascode pins the conducting input device's drain near its own gate-source voltage, which may drive that device into triode and leave charge on the tail and the top plate.
     - moderate
     - None beyond row 30. The recovery testbench runs both directions of a 0.45 V overdrive. With gate on VSS and W = 3 um it read 355 uV at fs, 1.62 V, 125 C against 240 uV, and with W = 4.5 um, six sinks and the gate bias 192 uV there.
     - recovery testbench, recovery_error_uv and wrong_decisions, in the crossings record
   * - 34
     - The drawn latch, whose d nodes hold a few femtofarads, made no decision in the latch testbench at tt and ff_hot (0.29 mV straight at its inputs) with 4.8 aF more on d2 than on d1, and one aF of difference moves its offset by about 0.1 mV at its input.
     - serious
     - A third dummy on the axis of the input row, gates contacted at one end, each pair of crossing nets between two shields, full-height gate stubs and VDD bars under the d stubs; d1 and d2 differ by 0.7 aF (doc/notes/comparator-latch-layout-offset.md).
     - sar_latch's own row latch_decision_time (signoff/sar_latch.toml) and the latch testbench in the crossings record; offset bench with every block drawn
   * - 35
     - Node x leaves the sampler at the end of its row, away from the array's x entry at its top edge, so the wire between the blocks will be about 255 um (about 20 fF to ground by hand). The top netlist holds no load on x. Without a change of the bridge that load costs about 0.15 LSB at the carries into bm0.
     - moderate
     - None yet. The bridge is resized from the weights bench once the macro is assembled and the wire is drawn (doc/notes/sample-top-x-coupling.md gives the sampler's own top-to-x coupling, which is nil).
     - not covered: the wire between the blocks is drawn with the assembled macro
   * - 36
     - The noise and bias testbenches read device names inside the preamplifier (its load resistors and a tail unit), which the extracted netlist renumbers, so with the drawn block both failed to run.
     - moderate
     - The poly-noise check runs on a load segment of the bench's own, and the tail margin takes its vdsat from the bias core's unit, which repeats the tail unit at the same gate voltage and current (103.14 against 103.21 mV at sf, 1.62 V, -40 C on the schematic, old and new reading).
     - noise bench, comparator_noise at every corner; bias testbench in the crossings record

Checks that held: the transfer function and the ideal code, the 13-cycle sequence, the sampling and DAC time constants with the source impedances, kT/C, and the CPU time of the longest run.

The review of row 18 also worked through the highest x (1.73 to 1.76 V by hand, under the 1.95 V drain rating), x at half cycle 0 with the VCM pin pulled down by the tracking current (0.33 V or more), PD rising mid-conversion at code 1023 (x at 0.16 V or more), leakage through the LSB trials, the settling of the x reset at ss_cold (about 8 ns against 385 ns) and the drain capacitance that the larger switch adds to x (0.015 LSB at the major carry), and each held. It left open whether x, floating near 1.76 V, could drift below VSS while the converter idles with START low. It cannot, because rst is high whenever no conversion runs, so x is held at VCM in idle.

The review of rows 27 to 29 also worked through a launch from a held code (no deeper than the back-to-back case, about 0.47 V of dip by hand against 0.52 V measured), tracking from a held or floating plate (0.07 to 0.09 LSB left after 385 ns), a 0 decision with the doubled pull-downs, PD with the LSB plates falling while the MSB side floats (the top stays above 0.30 V by hand), the power-down current (1.88 uA against 5 uA), the dummy sizes (overlap 4.08 um against the switch's 4 um), the leakage over a conversion (0.035 LSB) and the x dummy's load on the LSB sub-array (about 0.02 LSB), and each held.

The review of rows 31 to 33 also worked through the pair's drain-source voltage (0.38 to 0.50 V at the ten corners given), the gain, the supply current (the sinks only re-route branch current), power-down (the cascode sits in series with the off tail and needs no switch of its own), start-up and wake-up (n1 and n2 are low-impedance nodes), the trim step of the calibration (which enters at the outputs and keeps I/gm of the pair) and the latch's lower input common mode (more drive for its pmos inputs), and each held. It asked that the time constant be measured on the extracted cell before the change was kept, which row 30 gives.
