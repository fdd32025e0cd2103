# Comparator recovery: kick of the input pair on VCM

With the top plate at 0.15 V in a -0.45 V overdrive, the loaded input device of the preamplifier is in triode, because the output common mode stays near 0.6 V. When the overdrive ends, the top plate rises through the gate-to-channel capacitance of that device and lifts the tail node and both outputs well above their settled levels. They return over most of the half cycle, and as they fall they pull on the gates of both input devices. The recovery testbench (benches/recovery.sp) feeds both inputs through 1 kOhm. The top plate recovers from the pull with the time constant of 1 kOhm and the array, but the VCM input had only the gate of the pair on it and recovered at once, so the pull did not cancel. At fs_hot_lv (fs, 1.62 V, 125 C) the preamplifier input 1 ns before the latch clock was +0.11 mV in place of -0.30 mV, and recovery_error_uv was 484 uV (recovery testbench, schematic). Every decision was still correct.

A decap on the reference input was tried: eight 16 x 16 um cap_mim_m3_1 units (4.2 pF) from the reference input of sar_preamp (inp, the VCM pin) to VSS, the MIM area of the 32 units on the MSB side, so that both inputs of the testbench settle from the pull with nearly the same time constant. More capacitance is worse, because VCM then holds the pull longer than the top plate does. With a further 4 pF and 16 pF on the VCM pin, recovery_error_uv at fs_hot_lv becomes -225 uV and -424 uV (benches/recovery_vcm.sp, schematic).

The limit is 240 uV at the preamplifier input, which is 0.25 LSB at VIN times the least alpha (0.821 at ff_hot_lv, noise testbench, schematic). The figures below are recovery_error_uv from the recovery testbench on the schematic. Every decision is correct at every corner, with and without the decap.

| Corner | Without decap (uV) | With the 4.2 pF decap (uV) |
|---|---|---|
| tt | -3.8 | 4.5 |
| ss_cold | 18.9 | 20.5 |
| ff_hot | 24.0 | 8.6 |
| ss_hot_lv | 45.9 | 39.9 |
| ff_hot_lv | 65.9 | 16.6 |
| sf_cold_lv | 5.7 | 6.5 |
| sf_hot_lv | 9.4 | 10.0 |
| fs_cold_lv | -3.6 | 4.2 |
| fs_hot_lv | 483.6 | 59.8 |
| ff_res_high | 11.5 | 5.5 |

The decap costs settling time. A trial step also moves the tail and kicks VCM, and VCM now settles from that kick with 1 kOhm and 4.2 pF in place of the gate capacitance alone. The preamplifier testbench (benches/preamp.sp, schematic) gives a time constant of 4.66 ns at tt, 5.32 ns at ss_cold, 4.72 ns at ff_hot and 5.49 ns at fs_hot_lv, against 4.44, 5.17, 4.35 and 5.18 ns without the decap, with the gain unchanged. With the decap, the offset testbench (benches/offset.sp, schematic) gives a systematic offset of -0.71 mV and a 3 sigma bound of -4.43 mV over its 30 mismatch samples at tt, and the wakeup testbench (benches/wakeup.sp, schematic) a worst error of 1 LSB at tt.

The decap was not adopted. It cancels the pull only because the testbench feeds the top plate through 1 kOhm, and it does not make the tail and outputs return faster. In the converter the top plate floats during the conversion, so it does not recover from the pull through 1 kOhm as in the testbench, but follows the tail and outputs by charge sharing until they settle. No testbench measures that case yet. A wider output clamp was tried in a deck that is not kept. It shortened the return but did not remove the error, and it loads outputs whose time constant is already over budget.

The third settling attempt on the preamplifier (five tail units, five sinks a side, loads shortened from 95 um to 66 um; see the note on the preamplifier time constant) lowers the output swing of the overdriven branch and shortens the return. With it, and without the decap, the recovery testbench (schematic) gives 46 uV at fs_hot_lv and 30 uV or less at the other crossings, within the 240 uV limit, and every decision is correct. The crossings record holds these figures.
