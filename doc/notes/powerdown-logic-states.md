# Power-down current and the comparator's output latch

The powerdown testbench (benches/powerdown.sp) gave between 0.37 uA and 3.44 uA at ff_hot over a series of analog changes. That form of the testbench held PD high from the operating point, never clocked the logic, and averaged abs(i(vdd)) and the other pin currents from 3 to 4 us.

## Logic states

The flip-flops of the gate netlist were not the cause. While PD is high, sync_first and ready are reset from PD and every other flip-flop is reset from ready, so each holds a defined state without a clock edge. scripts/powerdown_probe.py reruns a copy of a signoff run deck with every node saved and each kit cell and analog block on its own 0 V supply source. On the old deck at ff_hot, 92 nodes sat more than 0.15 V from both rails at 3.5 us. Only two of them reach a gate (VCM and the top plate, both held at VCM). The others are inner nodes of series stacks in the kit cells. Each dfrtp_1 drew 2.7 nA, and the 126 logic cells drew 0.137 uA in total (schematic, logic as gate netlist).

## Cause

Nothing sets the NAND latch at the output of the comparator (qi and qni in sar_latch) while PD is high. With the latch clock low both of its inputs are high, so it holds whatever state it starts in. Starting from the operating point alone, Newton's method lands on either stable state or on the symmetric metastable point, depending on nodes elsewhere in the circuit, which is why unrelated analog edits moved the figure. The runs that read 3.44 uA and 1.27 uA had qi = qni = 0.83 V and comp at 1.77 V.

Forced to that point with .nodeset, the macro draws 87.5 uA at t = 0, and 86.9 uA of it is in the comparator latch. With trapezoidal integration the latch falls to a rail within 0.16 us, but the VDD current then alternates from one time step to the next between about +4.6 uA and -3.2 uA. Its signed average from 3 to 4 us is 0.694 uA, while the average after abs() reads 3.87 uA. With gear nothing disturbs the symmetry, and the latch stays at the metastable point at 87.5 uA for the whole run. All these figures come from powerdown_probe.py on the old deck at ff_hot (schematic, logic as gate netlist).

The step from 0.37 uA to 0.69 uA is a real change of the circuit. The bottom-plate driver drew 0.147 uA in the circuit that read 0.37 uA and draws 0.470 uA since its soft start and lvt pull-ups were added (powerdown_probe.py, ff_hot, schematic).

## Testbench

The testbench now sets the comparator latch as the chip does, by converting before power-down. The RTL and the gate netlist are unchanged. Since the testbench was made faster (Powerdown testbench run time), the conversion stops after the last MSB-side decision, where the MSB-side plates already hold the code of the whole conversion (01111) and comp is high.

| Time | Event |
|---|---|
| 100 ns | PD falls |
| 0.69 us | CLK starts, and its second rising edge releases the logic |
| 1 us | START is sampled and 511.5 LSB is converted |
| 2.15 us | CLK stops low once d6 is decided |
| 2.2 us | PD rises |
| 3.7 to 4.7 us | pin currents are averaged |

Each pin current is averaged with its sign before its magnitude is taken, and the transient runs with gear. No figure is printed if the MSB-side code at PD is not 01111, if DONE, DOUT, d, en, smp or latch_clk is not low or rst not high in the window, or if comp is not within 10 percent of a rail at 4.7 us. The results below were taken with the earlier timeline, a whole conversion that ended at 3 us, PD at 3.5 us and the window from 5 to 6 us.

## Results

Powerdown testbench, schematic, logic as gate netlist:

| Corner | current_ua | comp at 6 us |
|---|---|---|
| tt | 0.0052 | high |
| ss_cold | 0.0035 | high |
| ff_hot | 0.696 | low |

At ff_hot the analog blocks take 0.505 uA (the driver 0.470 uA), the top-level buffers 0.054 uA and the logic cells 0.136 uA, against budgets of 1.5, 0.5 and 2.5 uA. These shares come from powerdown_probe.py on the ff_hot deck of the testbench, which also found no node between the rails on a gate other than VCM and the top plate.

A copy of the ff_hot deck with the latch started at the metastable point (.nodeset qi = qni = 0.83 V) and an input of 512.5 LSB, so that the last decision and comp are the other way, gives 0.697 uA against 0.696 uA (powerdown_probe.py, schematic, logic as gate netlist). Run on to 12 us, the ff_hot current is 0.700 uA from 4 to 4.5 us, 0.695 uA from 5 to 6 us and 0.694 uA from 11 to 12 us. At tt the VDD current still falls slowly, from 4.9 nA in the measurement window to 3.2 nA from 11 to 12 us, far below the limit.
