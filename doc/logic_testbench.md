# Logic testbench and reset test

The control logic `rtl/sar_ctrl.sv` is verified in Icarus Verilog by two testbenches. The command bench `logic` (`scripts/logic_bench.py`) compiles both from source in its run folder, runs them with vvp and prints the figures `failures` and `unknown_outputs`. It exits non-zero, and prints no figure from that testbench, when a compile or a run fails or a count line is missing. The rows logic_bench and logic_reset hold both figures at zero, at tt only, because an event simulator has no process corner.

## Logic testbench

`tb/sar_adc_logic_tb.sv` drives the real-number model `sar_adc_model` with its default ideal parameters (ideal weights, no offset, no noise), so the RTL sits in the model exactly as it does in the converter. CLK runs at 6.5 MHz. A reference sequencer in the testbench steps 1 ps after every clock edge and gives the expected level of each control output. Every output is compared with it a quarter period after each clock edge, so each half cycle is checked in every case below. The expected code of a conversion is floor(1024 VIN / VREF) of the VIN held when the top reset opens.

Half cycle 0 is the rising CLK edge at which START is seen high. The expected levels are:

| Output | Expected level |
|---|---|
| smp | high in half cycles 0 to 5 |
| en | low in half cycles 0 to 5, high from half cycle 6 until the next launch, low while PD is high and after PD until a conversion reaches half cycle 6 |
| rst | low in half cycles 5 to 25, high otherwise and while PD is high |
| latch_clk | high in half cycles 7, 9 ... 25 |
| d | the MSB trial code (10000 on d10..d6, d4..d0 zero) in half cycles 0 to 7, then the bits already decided and one trial bit, MSB first, on d10..d6 and d4..d0 (d5 is never set); after a conversion that starts no new one, d10..d6 hold the code's five MSBs and d4..d0 are zero until the next launch; zero while PD is high and after PD until the first launch |
| done | high in half cycles 26 and 27 |
| dout | loaded in half cycle 26 and held until the next DONE, cleared at once when PD rises |

An event monitor also fails any output that moves other than at a clock edge or as PD rises, and any d5 that is set. A second monitor fails any change of d10..d6 after the launch and before the first decision (half cycle 8), unless PD rises, so that en is the only MSB-side output that changes at half cycle 6.

| Case | Conversions |
|---|---|
| every code from 0 to 1023 with START held high, DONE every 13 cycles and 1024 DONE pulses counted on the logic | 1024 |
| one-cycle START pulses at codes 0, 1, 4, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 341, 511, 512, 682, 703, 767, 768, 991, 992, 1019, 1022 and 1023, each also checked 10 ns after its launch (smp high, en low, the MSB trial code on d) and one cycle after it ends (en high, the code's MSBs on d10..d6, d4..d0 zero) | 27 |
| two pulsed conversions 0 to 3 idle cycles apart | 8 |
| a START pulse of 20 ns between rising edges, which is never seen | 0 |
| a second START pulse seen at each edge 1 to 13 of a running conversion, ignored except at edge 13, where the next conversion starts | 14 |
| PD raised in the middle of each half cycle 0 to 27, then released, en and d checked low once the logic is released, and one conversion (the conversion interrupted in half cycle 26 or 27 has already finished) | 30 |
| PD raised exactly at a rising and at a falling CLK edge | 2 |
| PD released at eight points of one clock period with START held high | 8 |
| the unused sequencer states (count 13, 14 or 15 while busy, and a count while idle) deposited mid-conversion, with START low or high | 2 |
| a last conversion | 1 |

Each failing check prints one line with its time and what differed (the first 200 lines) and is counted.

## Release from power-down

The synchroniser releases the logic on the second rising CLK edge after PD falls, and START is first seen at the third. The testbench counts the rising edges after PD falls up to the one at which smp rises.

| PD falls, after a rising edge (T = 153.8 ns) | First sampling edge |
|---|---|
| -2 ps, 2 ps, T/8, T/4, T/2, 5T/8, T - 2 ps | 3 |
| 0 ps, in the same time step | 2 |

When PD falls in the same time step as the edge, Icarus lets the first flop see PD low at that edge, so that edge counts and the logic samples one edge earlier. In silicon this is the metastable case, and either edge is correct, because the first flop has a whole clock period to settle before the second one samples it. The testbench accepts the second or third edge there, requires the third everywhere else, and prints which it found.

## Reset test

`tb/sar_ctrl_reset_tb.sv` starts sar_ctrl with every input unknown, raises PD with the clock still unknown, then runs the clock with PD high, releases PD and makes one conversion. comp stays unknown until the first latch clock, as the comparator latch does. All 26 output bits are checked for X or Z after each input change and in every half cycle, while PD is high, after the release and during the conversion. `unknown_outputs` is the number of bits found unknown at any check. The levels of en and d are also checked at three points: after the release and before the conversion (both low), after the conversion, which ends with START low (en high, d10..d6 equal to DOUT9..DOUT5, d4..d0 zero), and when PD rises again (both low). The test stops without a count if the conversion gives no DONE pulse or any of these levels is wrong.

The same test runs on the routed netlist of the OpenROAD flow (`build/sar_ctrl_routed.json` from `make all`, written out as Verilog in the run folder) with the kit's functional cell models and a unit delay of 1 ns, and waits 10 ns after each change there. Its count is added to that of the RTL.

## Results

| Bench | Figure | Value |
|---|---|---|
| logic testbench, RTL in the model | failures | 0 over 1116 conversions |
| reset test, RTL | unknown_outputs | 0 |
| reset test, gate netlist | unknown_outputs | 0 |

The whole bench takes about 1 s. The planted fault `tests/faults/logic_dout_late.patch` loads DOUT through an extra result register one cycle after DONE rises, and gives 2229 failures in the logic testbench, while the reset test still finds no unknown output.
