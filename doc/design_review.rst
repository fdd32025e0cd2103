Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below was shown with a failing case, and the plan was changed to close it. The last column names the bench or run that covers the case now, or says why none does yet.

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
     - convert bench at ss_cold (code 256 after 127), in the conversion row
   * - 4
     - The bias line of 10 uW was below what two 5 uA branches draw at 1.8 V.
     - moderate
     - Bias budget 20 uW, total about 80 uW.
     - power bench at tt (active_power)
   * - 5
     - The power-down current left out the leakage of the control logic. The cosimulated logic draws nothing, while about 30 flip-flops and 80 kit gates leak 1.6 to 3.2 uA at ff_hot.
     - serious
     - The powerdown bench simulates a Yosys gate netlist of sar_ctrl in the kit's cell SPICE, built from the RTL by ``make gates``. Analog share 1.5 uA.
     - powerdown bench at every corner (powerdown_current)
   * - 6
     - PD released asynchronously near a CLK edge could leave the sequencer in a partial state, and unused states had no exit.
     - moderate
     - Two-flop reset synchroniser with asynchronous assert and synchronous release. PD reaches the bias directly and is high during power-up. Unused states return to idle.
     - not covered yet: the logic bench and the Icarus reset test are not built (signoff/pending, logic_bench and logic_reset). The wakeup bench releases PD away from a CLK edge only.
   * - 7
     - DOUT was documented as valid until the next DONE, but PD clears it.
     - moderate
     - DOUT is documented as valid until the next DONE or until PD rises.
     - not covered yet: the logic bench is not built (signoff/pending, logic_bench)
   * - 8
     - The kit's random MIM mismatch gives a 3 sigma DNL of about 0.5 LSB or more with 5 x 5 um units.
     - moderate
     - 8 x 8 um units. DNL from extracted ratios budgeted at 0.15 LSB, and a model Monte Carlo over the MIM mismatch as a make target outside CI.
     - not covered yet: the model and the drawn array are not built (signoff/pending, dnl_max, dnl_min, missing_codes)
   * - 9
     - The comparator noise was budgeted at the comparator input, but alpha scales it up at VIN, so 250 uV there gave less than 58 dB.
     - moderate
     - Preamplifier noise 200 uV rms or less at its input, 270 uV at VIN, about 59 dB at tt.
     - not covered yet: the model bench is not built (signoff/pending, sndr)
   * - 10
     - A stray capacitance from an LSB bottom plate to the top plate changes that plate's weight without changing any MIM value. 2.5 fF from bl4 to top makes its weight 16.6 LSB, so DNL is +0.6 LSB at 15 to 16 and -0.6 LSB at 31 to 32, while a model built from the extracted MIM values alone reports an ideal array.
     - serious
     - Every bit weight of the model is taken from the complete extracted netlist of the array, node-to-node strays included: each bottom plate is stepped, the top-plate response is measured and normalised to the response to a VIN step.
     - not covered yet: the model and the drawn array are not built (signoff/pending, dnl_max and the drawn-array row carry this rule)

Checks that held: the transfer function and the ideal code, the top plate within the rails at every step, the 13-cycle sequence, the sampling and DAC time constants with the source impedances, kT/C, and the CPU time of the longest run.
