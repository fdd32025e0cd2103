# Powerdown testbench run time

The powerdown testbench took 1,514 to 1,586 s a corner in CI, the longest run there. It now runs in about a seventh of that time and gives the same figures. It still converts before power-down, so that the comparator's output latch holds a decision, and still takes the pin currents from a transient with PD high and the clock stopped.

## Cause

Three things made the testbench slow.

- No maximum step was given, so ngspice held every step to tstep (1 ns). Most of the 6 us ran after the clock stopped, where only leakage changes.
- The clock ran 24 cycles, though the state at power-down is set well before DONE.
- Each clock edge costs hundreds of short steps while the kit cells switch. The kit's cell SPICE gives no junction areas, so the inner nodes of the cells carry little capacitance and switch within tens of ps. Nearly all the run time left after the first two changes goes into these edges.

## Changes

| Change | Effect |
|---|---|
| tmax of 100 ns | the idle parts take long steps |
| KLU in place of the sparse solver | faster factoring of every step |
| conversion stopped after the d6 decision, PD at 2.2 us, window from 3.7 to 4.7 us | 10 clock cycles in place of 24 |
| 100 ps clock edges in place of 1 ns | fewer steps in the input buffer at every edge |
| trtol=20 | about a third fewer steps at the edges |
| a time point 2 ns before every clock edge | no long step runs into an edge (below) |

At PD the MSB-side plates hold 01111 and comp is high, which is the state that the whole conversion of 511.5 LSB left in the old timeline. PD still rises 1.5 us before the window, so the slow fall of the current at tt and ss_cold is read at the same point. A conversion stopped after its first decision would cost fewer edges, but it leaves other plates at VREF. With 512.5 LSB, PD at 1.6 us and the window from 3.1 to 4.1 us, the VDD current at tt is 0.007546 uA against 0.007650 uA (powerdown_probe.py on the tt run deck), so the MSB-side trials are kept.

The checks were changed with the timeline. DONE no longer rises, so the testbench checks that the MSB-side code at PD is 01111, that DONE, DOUT, d10 to d0, en, smp and latch_clk are low and rst is high through the window, and that comp is within 10 percent of a rail at the end.

Two other settings were tried and dropped, because they change what is simulated. With reltol=1e-3 the MSB side holds code 17 at PD at tt. bypass=1 reads 0.0077031 uA at tt, 2.6 percent below the testbench. Both figures come from powerdown_probe.py on the tt run deck with --sub for the .option line. Trapezoidal integration (--method trap) reads 0.0079136 uA at tt in about a fifth less time, but gear stays for the ringing described in Power-down current and the comparator's output latch (Cause).

## Count register at long steps

With long steps the least significant flip-flop of the count register (count_0_, x155 of the gate netlist) changed state at the start of a clock edge, while its own clock was still low, and took the right value back at the edge itself. The counter lost one count, and the conversion ran a cycle late. This follows the steps rather than the circuit. The flip came in the first step after the clock's breakpoint, when that breakpoint had been reached by a step of several ns after steps of tens of ns.

The testbench with 1 ns clock edges, trtol left at 7 and no time points before the edges holds code 14 at PD at tt (powerdown_probe.py on the tt run deck, with --sub for the three lines). With the time points added and nothing else changed, it holds 01111 and reads 0.0079261 uA. The source vmark sets these points. It drives a node of its own and carries no current. The points also keep the long steps of the window short enough for the slow fall at tt. Held to 2 ns steps throughout, the testbench reads 0.0079229 uA at tt, and without the points 0.0077874 uA, against 0.0079113 uA.

## Results

Powerdown testbench through signoff sim, extracted array, other blocks as schematics, logic as the routed gate netlist, each run on one core of this machine beside other runs.

| Corner | Old current_ua | New current_ua | Difference | Old time, wall and CPU | New time, wall and CPU |
|---|---|---|---|---|---|
| tt | 0.0078174 | 0.0079113 | +1.2 % | 762 s, 763 s | 119 s, 119 s |
| ss_cold | 0.0399164 | 0.0398675 | -0.1 % | 780 s, 781 s | 130 s, 130 s |
| ff_hot | 1.87987 | 1.88021 | +0.02 % | 824 s, 826 s | 117 s, 118 s |

The old figures come from the testbench before this change (main at 489f0dc).

With the enable path of the note on MSB-side plates pulled down at the enable edges, the testbench gives 0.54254 uA at ff_hot in 96 s wall and 97 s CPU (`signoff sim signoff/sar_adc.toml powerdown --corner ff_hot -j 1`, one core, no other run on the machine). The split of that run by `scripts/powerdown_probe.py --split --window 3.7u:4.7u` reads the same total, 0.5421 uA: sar_sample 0.145 uA, sar_preamp 0.019 uA, sar_bias 0.016 uA, sar_driver 0.009 uA, the top-level buffers 0.055 uA and the logic cells 0.298 uA. With the pfet of late at L = 0.18 um (note on the soft start of the first trial too slow at ss_cold) the testbench gives 0.5528 uA at ff_hot, of which sar_driver takes 0.019 uA. The split run needs the sparse solver: with KLU and a 0 V source for every cell its operating point fails, so it is run with `--sub ".option klu trtol=20" ".option trtol=20"`.
