# sar_adc

sar_adc is a 10-bit, 500 kS/s successive-approximation ADC hard macro in SKY130 for the housekeeping monitor of a power-management chip. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and converts a single-ended input from 0 V to VREF (1.2 V). The input is sampled on the bottom plates of the MSB half of a split binary-weighted MIM array while the top plate is held at VCM (0.6 V), so the sampling instant is set by the top-plate reset switch. A PMOS-input preamplifier with poly loads and a StrongARM latch compare the top plate with VCM once a clock cycle, and the control logic sets one bit a cycle. A 6.5 MHz clock gives 13 cycles a conversion.

```
   VIN --[sar_sample]--+--[sar_cdac]--- top ---[sar_preamp]--[sar_latch]--+
         TG on the     |  MSB 16..1 + extra   lvt PMOS pair   StrongARM,  |
         MSB side      |  bridge, LSB 16..1   poly loads      SR latch    |
                       +--[sar_driver]-- 11 bottom plates, VREF or VSS    |
                                ^                                         v
   CLK START PD --> [sar_ctrl] SystemVerilog, reset synchroniser <---- comp
                                |
                                +--> DOUT[9:0], DONE
   PD --> [sar_bias] constant gm with start-up --> vbp (preamplifier tail)
```

Each analog block is one hand-written ngspice subcircuit under `spice/`, with the reason for each size beside the device. `spice/sar_cdac.spice` is typed out by `scripts/gen_cdac.py`. The array, the sampler, the preamplifier and the latch are drawn by short Magic scripts, `layout/CELL.tcl`, which share their drawing primitives in `layout/draw.tcl`, and every converter bench simulates these four blocks as extracted from their layouts. The drivers and the bias are still schematics. The top level `spice/sar_adc.spice` wires the blocks, the logic and one sky130_fd_sc_hd buffer on every logic input and output. The logic `rtl/sar_ctrl.sv` runs inside ngspice through d_cosim and Verilator (`spice/sar_ctrl_cosim.spice`), and the powerdown bench uses the routed netlist of the OpenROAD flow in the kit's cell SPICE instead, so that the logic leakage counts. The real-number model in `model/` wraps the same RTL.

## Results

The figures below come from the CI run of `make check` (`signoff run signoff/sar_adc.toml`, then `signoff run signoff/sar_cdac.toml`) at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). That run of `.ci/run` on a clean clone with an empty HOME took 561 s wall and 2908 s CPU (2866 s user and 42 s system, all its children) on 8 cores of this machine with no other load (Run time, below). Every converter bench simulates the capacitor array extracted from its layout and the other blocks as schematics, so a figure marked "extracted array" comes from that mix. The offset row uses 30 fixed-seed mismatch samples. The kit draws them in the netlist's device order, so the devices added to sar_driver gave the comparator a new set of draws, and the row moved from 5.80 to 5.16 mV with no change of the comparator (`doc/notes/offset-samples-draw-order.md`). Both configurations end with SIGNOFF PASS. `signoff/pending` holds the preamplifier time constant of the architecture, which is met at the three corners and missed at one crossing outside CI, and the three blocks not drawn yet (sar_preamp, sar_latch and sar_sample).

| Row (bench figure) | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_tt (convert.max_error_lsb) | at most 2 LSB | 0 LSB | tt | extracted array |
| conversion (convert.max_error_lsb) | at most 2 LSB | 0 LSB | every corner | extracted array |
| offset_mismatch (offset.input_offset_mv, mean and 3 sigma of 30 samples) | within 7 mV | -5.16 to 4.70 mV | tt | extracted array |
| offset_systematic (offset.input_offset_mv) | within 7 mV | 0.113 mV | tt | extracted array |
| untrimmed offset goal | at most 7 mV | 5.28 mV | tt | extracted array |
| wakeup (wakeup.max_error_lsb) | at most 2 LSB | 0 LSB | every corner | extracted array |
| bias_startup (startup.ibias_ratio) | 0.95 to 1.05 | 1.000 | every corner | schematic |
| powerdown_current (powerdown.current_ua) | at most 5 uA | 0.553 uA | ff_hot | extracted array, routed logic netlist |
| active_power (power.total_uw) | at most 150 uW | 74.95 uW | tt | extracted array |
| comparator_noise (noise.vin_noise_uv), own row | at most 270 uV | 216 uV | ff_hot | extracted array, estimate from .noise |
| top_plate_low (convert.top_min_v), own row | at least 0 V | 0.086 V | ss_cold | extracted array |
| top_plate_high (convert.top_max_v), own row | at most 1.62 V | 1.378 V | ss_cold | extracted array |
| x_node_low (convert.x_min_v), own row | at least 0 V | 0.451 V | ff_hot | extracted array |
| x_node_high (convert.x_max_v), own row | at most 1.95 V | 1.829 V | ff_hot | extracted array |
| modes_top_low (modes.top_min_v), own row | at least 0 V | 0.082 V | ss_cold | extracted array |
| modes_top_high (modes.top_max_v), own row | at most 1.62 V | 1.446 V | ss_cold | extracted array |
| modes_x_low (modes.x_min_v), own row | at least 0 V | 0.392 V | ff_hot | extracted array |
| modes_x_high (modes.x_max_v), own row | at most 1.95 V | 1.816 V | ff_hot | extracted array |
| modes_pd_bm4_drop (modes.pd_bm4_drop_mv), own row | at most 10 mV | 0.275 mV | ss_cold | extracted array |
| modes_launch_bm4_drop (modes.launch_bm4_drop_mv), own row | at most 10 mV | 4.66 mV | ss_cold | extracted array |
| driver_settling (drivers.settle_max_lsb), own row | at most 0.25 LSB | 0.132 LSB | ff_hot | extracted array |
| carry_dnl (carries.carry_dnl_max_lsb), own row | at most 0.15 LSB | 0.053 LSB | ff_hot | extracted array |
| carry_model_diff (carries.carry_model_diff_max_lsb), own row | at most 0.1 LSB | 0.025 LSB | ff_hot | model and extracted array |
| weights_carry_dnl (weights.carry_dnl_abs_lsb), the array's own row | at most 0.15 LSB | 0.074 LSB | ff_hot | extracted array |
| sar_cdac DRC, LVS | no error, match | clean, match | | layout, 17012 um2 |
| dnl_max (model.dnl_max_lsb) | at most 0.5 LSB | 0.074 LSB | ff_hot | model, extracted weights |
| dnl_min (model.dnl_min_lsb) | at least -0.5 LSB | -0.025 LSB | ss_cold | model, extracted weights |
| missing_codes (model.missing_codes) | none | 0 | every corner | model, extracted weights |
| sndr (model.sndr_db) | at least 55 dB | 59.88 dB | ff_hot | model |
| sndr_typical (model.sndr_db), stretch | at least 58 dB | 60.40 dB | tt | model |
| model_agreement (agreement.max_diff_lsb) | at most 1 LSB | 0 LSB | every corner | model and extracted array |
| logic_bench (logic.failures) | none | 0 | | RTL in the model, Icarus |
| logic_reset (logic.unknown_outputs) | none | 0 | | RTL and routed netlist, Icarus |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 28.545 ns | slow | routed logic |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.195 ns | fast | routed logic |
| flow_violations (flow.route_violations) | none | 0 | | routed logic |
| logic_power (flow.logic_power_uw), stretch | reported | 17.89 uW | tt | routed logic |

The four planted faults are caught. The bias start-up fault brings ibias_ratio to 2e-7 at tt. The layout fault, which runs the bl0 wire under a top-plate bus, raises the worst carry DNL to 0.197 LSB at ff_hot. The circuit fault, a bridge one digit too long (9.10 um for 8.10 um), makes the LSB sub-array weigh about 34 LSB, and the model then misses 93 codes at tt. The logic fault, which loads DOUT one cycle after DONE, gives 2229 failures in the logic bench.

The model rows come from the real-number model (`model/`, described in `doc/model.md`), which takes the bit weights of the extracted array, the comparator offset and the comparator noise from its own runs of the weights, offset and noise decks at each corner. The Monte Carlo of the model over the kit's MIM mismatch (`make model-mc`, 200 samples at tt, outside CI, record in `doc/model_mc.md`) keeps every sample within 0.5 LSB with no missing code, the worst at 0.285 LSB (run again on this circuit). The control logic is placed and routed by the stock OpenROAD flow (`doc/flow.md`), and its testbenches are described in `doc/logic_testbench.md`. The datasheet is `doc/datasheet.md`.

The convert bench converts eight DC inputs at the middle of codes 703, 4, 127, 256, 511, 512, 1019 and 767, back to back with START held high. The modes bench converts single-shot with START pulsed, ends conversions at codes 1023 and 0 with START low, raises PD in a conversion with most plates at VREF and converts 1 us after PD falls. It prints the drop of every MSB-side plate in the 100 ns after PD rises and after a launch that follows code 1023, as rows for bm4, and ends with an over-range sampling of 1.3 V after code 0, whose least and greatest top plate it prints apart from the rows (-4.8 mV and 1.533 V at ss_cold, 0.018 and 1.285 V at tt, 0.066 and 1.116 V at ff_hot, every code right). The top plate stays within the rails for inputs up to 1.29 V at every corner (`doc/notes/modes-overrange-input.md`). After a conversion that starts no new one the MSB-side plates keep their code until the next sampling, and with PD they float, so that no plate falls while the top reset closes (`doc/notes/ctrl-mode-changes.md`). The drivers bench measures every bottom plate 60 ns after its trial, and the carries bench finds the transition levels into and out of codes 32 and 512 on transistors to 0.05 LSB by a servo on the input and compares them with the model. The offset deck finds the flip by a binary search of VCM from the first decision on, to 6 uV at the comparator, and prints the step that the top reset leaves on the top plate (0.001 mV at VIN at tt, with the reset dummies of sar_sample, against -0.64 mV without them).

The crossings outside CI (`make crossings`, record in `doc/crossings.md`, schematic blocks with the extracted array, made before the enable path of sar_driver was changed) meet every row of the configuration at all seven: every code exact, the top plate from 0.089 V to 1.447 V, x from 0.395 V to 1.846 V, driver settling within 0.198 LSB (fs, 1.62 V, 125 C), carry DNL within 0.052 LSB and the carry levels within 0.026 LSB of the model's. The preamplifier time constant misses its 4 ns budget at one of them (4.27 ns at ss, 1.62 V, 125 C).

With the present sar_driver, the drivers and modes benches alone were run again at the seven crossings (`signoff sim corners/crossings.toml drivers modes`): driver settling within 0.202 LSB (fs, 1.62 V, 125 C), the top plate from 0.089 to 1.447 V and x from 0.392 to 1.826 V single-shot and through PD, and bm4 drops of at most 0.31 mV at PD and 5.02 mV at a launch (`doc/notes/driver-soft-start-ss-cold.md`).

## Run time

CI runs every bench at three corners, so its time is set by the longest decks. Each figure below was measured side by side with the deck before the change, with `signoff sim signoff/sar_adc.toml BENCH --corner CORNER -j 1`, one core a run:

| Deck | Before | After | Same figures |
|---|---|---|---|
| powerdown, a whole conversion and 6 us with a 1 ns step, now the MSB-side trials, KLU and a 100 ns step with time points before every clock edge | 762, 780, 824 s at tt, ss_cold, ff_hot | 119, 130, 117 s | current within 1.2 % (`doc/notes/powerdown-bench-run-time.md`) |
| offset, a 100 ns sampling phase, the search at a 0.5 ns step and the injection from a run of its own | 31.0 s at ff_hot | 11.0 s | six of eight runs identical; ff_hot and one sample one or two 12.5 uV search steps off at the comparator, beyond the deck's 6 uV resolution (`doc/notes/offset-deck-time-step.md`) |
| convert, KLU and a 5 ns longest step | 140, 139, 123 s at tt, ss_cold, ff_hot | 107, 98, 92 s | codes identical, top plate and x within 0.1 mV, bm4 dip within 2.6 mV |

The last CI run before these cuts took 1156 s wall on 8 cores. The run that the results above come from took 561 s wall and 2908 s CPU of all its children, so a machine of 2 cores of the same speed would need about 1450 s, an estimate from the CPU time that assumes both cores stay busy.

## Layout

Four blocks are drawn, each by a Magic script that places the kit's generated devices on a grid and wires them by hand, with every port labelled on metal in the schematic's order. Each has a configuration of its own (`signoff/CELL.toml`) that checks DRC in KLayout and Magic, LVS and extraction and holds one row on that block alone. The drivers, the bias and the assembly of the macro are not drawn yet. The pictures are drawn by `make layout-png`.

![sar_cdac layout](doc/sar_cdac_layout.png)

The array (`layout/sar_cdac.tcl`, 17012 um2) holds 64 units of 8 x 8 um in two halves of four rows, the LSB sub-array with the bridge above and the MSB sub-array below, inside a ring of dummy units on VSS. Each group of 16, 8, 4 and 2 units is placed point-symmetric about the centre of its half, with bm0 and the extra unit at the centre of the MSB half. bl1 is the exception, because its places go to bl0 and the bridge. The bridge sits at the end of its row, where no bottom-plate track runs under its x plate. Every unit has its own metal 2 track beneath its row, so each plate collects the same stray to the top plate for each unit it owns, and no plate has more than 0.05 fF to top or x beyond its own units (`scripts/cdac_strays.py` on the extracted netlist).

![sar_sample layout](doc/sar_sample_layout.png)

The sampler (`layout/sar_sample.tcl`, 1376 um2) places its six transmission gates in one row, bm4 to the extra unit, each under the array's bar of the plate it serves. The top reset and its dummy sit under the array's top exit with the rst inverter beside them, and the x reset and its dummy at the end of the row, 10 um further on, where the extracted cell holds no capacitance from top to x (`doc/notes/sample-top-x-coupling.md`).

![sar_preamp layout](doc/sar_preamp_layout.png)

The preamplifier (`layout/sar_preamp.tcl`, 5753 um2) places each input device as two halves in a cross-coupled quad, A B over B A, in one n-well with its tap ring and a dummy at each row end. The five tail units form one row on the same axis, and the two cascodes a mirrored row under the quad with a dummy at each end. The twelve sink units sit in two rows about their diode, mirror-symmetric, with the output buses in the channel between them, and the loads are four segments each, interleaved as D A B B A B A A B D. The eight segments of the cascode gate bias form a row of their own above the n-well, and cg runs down the axis, where its coupling to inp and inn is equal within 2 aF. outp and outn are mirror images, and each carries 11.3 fF of wiring.

![sar_latch layout](doc/sar_latch_layout.png)

The latch (`layout/sar_latch.tcl`, 877 um2) is mirror-symmetric about its axis. Its input row is D A B D B A D, with a dummy at each end and one on the axis, its cross-coupled pairs and the SR latch are placed as mirror pairs, and each pair of crossing nets runs between two shields, so that d1 and d2 differ by 0.7 aF (`doc/notes/comparator-latch-layout-offset.md`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VIN | analog in | 0 V to VREF, single-ended |
| VREF | analog in | 1.2 V, supplies the bottom-plate drivers |
| VCM | analog in | 0.6 V, top-plate reset level and comparator reference |
| CLK | in | 6.5 MHz, 13 cycles a conversion |
| START | in | sampled on the rising CLK edge, held high for back-to-back conversions |
| PD | in | power-down, active high, resets the logic at once and releases it on the second rising CLK edge after PD falls |
| DOUT[9:0] | out | result, valid from the DONE pulse until the next DONE or until PD rises |
| DONE | out | one CLK cycle high at the end of each conversion |

## Tools and commands

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout (for the flow's GDS and the layout picture), Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make all` | builds the cosimulation library, the routed control logic (`make flow`, about 75 s) and its gate netlist in the kit's cell SPICE, and the layouts of the array, sampler, preamplifier and latch (`build/layout/CELL.gds`) from source |
| `make flow` | runs sar_ctrl through the stock OpenROAD flow for sky130hd into `build/flow` |
| `make synth` | plain Yosys synthesis of sar_ctrl for a quick cell count, by hand |
| `make model-mc` | runs the weights deck over 200 MIM mismatch samples and the model on each, outside CI, and writes `doc/model_mc.md` |
| `make datasheet-plots` | runs the model and convert benches at the three corners and draws the datasheet's plots into `doc/` |
| `make layout-png` | draws `doc/CELL_layout.png` for each drawn cell with KLayout (`scripts/layout_png.py`), by hand |
| `make convert` | runs one conversion bench at tt and prints the eight codes |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `python3 scripts/powerdown_probe.py RUN OUT --split --window 3.7u:4.7u --sub ".option klu trtol=20" ".option trtol=20"` | reruns a powerdown run deck of `signoff sim` (RUN is the folder of one corner) with one supply source for each cell and block (the split needs the sparse solver, since its operating point fails with KLU), and can list the nodes between the rails (`--nodes-at`) or start the comparator latch elsewhere (`--nodeset`) |
| `make crossings` | runs the block benches, startup, convert, drivers, carries and modes at the crossing corners of `corners/crossings.toml`, outside CI, and writes `doc/crossings.md` (`JOBS` sets the parallel runs) |

`.ci/run` installs what the project uses and runs `make check`, then prints its wall time and the CPU time of all its children (user and system, ngspice runs included) with the machine's cores, and `signoff/pending`.

## Documents

The datasheet, `doc/datasheet.md`, is the reference for integrating the macro. The design review of the plan is kept in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`. `doc/model.md` describes the real-number model and its benches, `doc/logic_testbench.md` the logic testbench and reset test, and `doc/flow.md` the place and route of the control logic. `doc/crossings.md` and `doc/model_mc.md` are records of runs outside CI, generated by `scripts/crossings.py` and `scripts/model_mc.py`.
