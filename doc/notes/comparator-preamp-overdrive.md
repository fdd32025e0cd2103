# Comparator preamplifier: overdrive recovery with the real bias

The chain passed an earlier form of the recovery testbench with a fixed 5 uA bias. With the bias cell in its place, however, the bias current at ff_hot is 6.7 uA. The loaded output then rose to 1.39 V during a 0.45 V overdrive, which put that input device in triode and pulled the tail node up to 1.41 V. After the overdrive both outputs stayed near 1.2 V and decayed over about 70 ns. The capacitive kick through the large input devices also moved the VCM pin, so that 77 ns later the input was +0.65 mV in place of -0.3 mV. These figures come from runs that are not kept. An lvt NMOS clamp was added across the outputs, and the sinks were raised from 3/8 to 1/2 of the branch current. Together these limit the overdrive swing and lower the common mode. The recovery testbench (benches/recovery.sp, schematic, with the bias cell) now sees the 0.3 mV residue at the input before the first decision after each overdrive to within 7 uV at tt, ss_cold and ff_hot, and every decision is correct.
