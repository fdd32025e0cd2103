# Comparator preamplifier: overdrive recovery with the real bias

The chain passed the recovery testbench with the 5 uA bench bias. With the bias cell in its place, however, the bias current at ff_hot is 6.7 uA. The loaded output then rose to 1.39 V during a 0.45 V overdrive, which put that input device in triode and pulled the tail node up to 1.41 V. After the overdrive both outputs stayed near 1.2 V and decayed over about 70 ns. The capacitive kick through the large input devices also moved the VCM pin, so that 77 ns later the input was +0.65 mV in place of -0.3 mV. An lvt NMOS clamp was added across the outputs, and the sinks were raised from 3/8 to 1/2 of the branch current. Together these limit the overdrive swing and lower the common mode. With the bias cell, the recovery testbench now sees -0.30 mV and +0.30 mV at the input before each decision at tt, ss_cold and ff_hot, and every decision is correct.
