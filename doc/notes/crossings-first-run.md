# Block failures at the corner crossings

The first run of `make crossings` on the schematic (record in doc/crossings.md) found three blocks outside their budgets. The convert bench met its row at every crossing, with a worst error of 1 LSB.

The bias testbench (benches/bias.sp) gives the preamplifier tail 13.8 mV of Vsd - Vdsat at sf_cold_lv (sf, 1.62 V, -40 C), against the 100 mV that the architecture asks at every corner and crossing. It is the same narrow bias reference unit that leaves 67 mV at ss_cold, and the repair is the wider reference unit. The core margins stay at 133 mV or more.

The preamplifier testbench (benches/preamp.sp) gives a time constant from 4.3 ns (fs_cold_lv) to 6.3 ns (ss_hot_lv) at the seven crossings, against the 4 ns budget. The gain stays between 11.8 and 12.9.

In the recovery testbench (benches/recovery.sp) at fs_hot_lv (fs, 1.62 V, 125 C) the input of the preamplifier before the first decision after the -0.45 V overdrive is +0.11 mV in place of -0.30 mV, so the output 1 ns before the latch clock is +2.2 mV against -3.5 mV once settled, and recovery_error_uv is 484 uV. At the other crossings it stays at 66 uV or less. When the overdrive ends, the tail node of the preamplifier is left high and falls back through the gate capacitance of the large input pair, which pulls the VCM pin away from 0.6 V through its 1 kOhm source, and at fs_hot_lv that pull has not died out by the latch clock. The bench still counts every decision as correct, so this is a loss of margin that its wrong_decisions figure does not show. Decoupling VCM on chip at the preamplifier, or a faster recovery of the tail node, would remove the error. Neither has been tried.
