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

The figures below come from the CI run of `make check` (pytest, then `signoff run` on `signoff/sar_adc.toml`, `sar_cdac.toml`, `sar_latch.toml`, `sar_preamp.toml` and `sar_sample.toml`) at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). That run of `.ci/run` on a clean clone with an empty HOME took 684 s wall and 3509 s CPU (3462 s user and 47 s system, all its children) on 8 cores of this machine with no other load. Every converter bench simulates the array, the sampler, the preamplifier and the latch as extracted from their layouts, and the drivers and the bias as schematics with the estimated wire loads between blocks, so a figure marked "extracted blocks" comes from that mix. The offset row uses 30 fixed-seed mismatch samples, which the kit draws in the netlist's device order, so each drawn block gave the comparator a new set of draws (`doc/notes/offset-samples-draw-order.md`). All five configurations end with SIGNOFF PASS. `signoff/pending` holds three budgets of the architecture that miss at crossings outside CI: the preamplifier's output time constant, the settling of its current after PD and its tail margin.

| Row (bench figure) | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_tt (convert.max_error_lsb) | at most 2 LSB | 0 LSB | tt | extracted blocks |
| conversion (convert.max_error_lsb) | at most 2 LSB | 0 LSB | every corner | extracted blocks |
| offset_mismatch (offset.input_offset_mv, mean and 3 sigma of 30 samples) | within 7 mV | -3.87 to 4.29 mV | tt | extracted blocks |
| offset_systematic (offset.input_offset_mv) | within 7 mV | 0.0076 mV | tt | extracted blocks |
| untrimmed offset goal | at most 7 mV | 4.30 mV | tt | extracted blocks |
| wakeup (wakeup.max_error_lsb) | at most 2 LSB | 0 LSB | every corner | extracted blocks |
| bias_startup (startup.ibias_ratio) | 0.95 to 1.05 | 1.000 | every corner | schematic bias, extracted preamplifier |
| powerdown_current (powerdown.current_ua) | at most 5 uA | 0.556 uA | ff_hot | extracted blocks, routed logic netlist |
| active_power (power.total_uw) | at most 150 uW | 79.90 uW | tt | extracted blocks |
| comparator_noise (noise.vin_noise_uv), own row | at most 270 uV | 207 uV | ff_hot | extracted blocks, estimate from .noise |
| top_plate_low (convert.top_min_v), own row | at least 0 V | 0.106 V | ss_cold | extracted blocks |
| top_plate_high (convert.top_max_v), own row | at most 1.62 V | 1.367 V | ss_cold | extracted blocks |
| x_node_low (convert.x_min_v), own row | at least 0 V | 0.453 V | ff_hot | extracted blocks |
| x_node_high (convert.x_max_v), own row | at most 1.95 V | 1.835 V | ff_hot | extracted blocks |
| modes_top_low (modes.top_min_v), own row | at least 0 V | 0.103 V | ss_cold | extracted blocks |
| modes_top_high (modes.top_max_v), own row | at most 1.62 V | 1.435 V | ss_cold | extracted blocks |
| modes_x_low (modes.x_min_v), own row | at least 0 V | 0.394 V | tt | extracted blocks |
| modes_x_high (modes.x_max_v), own row | at most 1.95 V | 1.821 V | ff_hot | extracted blocks |
| modes_pd_bm4_drop (modes.pd_bm4_drop_mv), own row | at most 10 mV | 0.099 mV | ss_cold | extracted blocks |
| modes_launch_bm4_drop (modes.launch_bm4_drop_mv), own row | at most 10 mV | 4.61 mV | ss_cold | extracted blocks |
| driver_settling (drivers.settle_max_lsb), own row | at most 0.25 LSB | 0.107 LSB | ff_hot | extracted blocks |
| carry_dnl (carries.carry_dnl_max_lsb, width error of codes 32 and 512), own row | at most 0.15 LSB | 0.104 LSB | ff_hot | extracted blocks |
| carry_model_diff (carries.carry_model_diff_max_lsb), own row | at most 0.1 LSB | 0.076 LSB | ff_hot | model and extracted blocks |
| weights_carry_dnl (weights.carry_dnl_abs_lsb), the array's own row | at most 0.15 LSB | 0.078 LSB | ff_hot | extracted array |
| preamp_time_constant (preamp.tau_ns), the preamplifier's own row | at most 4 ns | 3.75 ns | ss_cold | extracted preamplifier, neighbours as schematics |
| latch_decision_time (latch.decision_ns), the latch's own row | at most 30 ns | 18.34 ns | ss_cold | extracted latch |
| sampled_error (sample.error_lsb), the sampler's own row | at most 0.25 LSB | 0.0012 LSB | ff_hot | extracted sampler, neighbours as schematics |
| sar_cdac DRC, LVS | no error, match | clean, match | | layout, 17012 um2 |
| sar_sample DRC, LVS | no error, match | clean, match | | layout, 1376 um2 |
| sar_preamp DRC, LVS | no error, match | clean, match | | layout, 5753 um2 |
| sar_latch DRC, LVS | no error, match | clean, match | | layout, 877 um2 |
| dnl_max (model.dnl_max_lsb) | at most 0.5 LSB | 0.107 LSB | ff_hot | model, extracted weights |
| dnl_min (model.dnl_min_lsb) | at least -0.5 LSB | -0.010 LSB | ff_hot | model, extracted weights |
| missing_codes (model.missing_codes) | none | 0 | every corner | model, extracted weights |
| sndr (model.sndr_db) | at least 55 dB | 60.03 dB | ff_hot | model |
| sndr_typical (model.sndr_db), stretch | at least 58 dB | 60.51 dB | tt | model |
| model_agreement (agreement.max_diff_lsb) | at most 1 LSB | 0 LSB | every corner | model and extracted blocks |
| logic_bench (logic.failures) | none | 0 | | RTL in the model, Icarus |
| logic_reset (logic.unknown_outputs) | none | 0 | | RTL and routed netlist, Icarus |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 28.545 ns | slow | routed logic |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.195 ns | fast | routed logic |
| flow_violations (flow.route_violations) | none | 0 | | routed logic |
| logic_power (flow.logic_power_uw), stretch | reported | 17.89 uW | tt | routed logic, Liberty estimate with propagated activity |

The drawn comparator keeps the systematic offset of the schematic: 0.0076 mV at VIN with every block drawn against 0.0074 mV with every block as a schematic (`signoff sim signoff/sar_adc.toml offset --corner tt --samples 0`, with and without `--schematic`), so the untrimmed goal has 2.70 mV of margin. The step that the top reset leaves on the top plate as it opens is -0.020 mV at VIN with the drawn sampler against 0.004 mV with the schematic. The preamplifier gained a cascode on each drain of its input pair, on a gate bias that rises with temperature, and a sixth sink unit a side once it was drawn, because the drawn pair's gate-edge coupling put about 27 fF on each output and slowed the first decision of a conversion (`doc/notes/preamp-drawn-time-constant.md`, design review rows 30 to 33). It raised the active power by 4.9 uW.

The four planted faults are caught in the same run. The bias start-up fault brings ibias_ratio to 1.9e-7 at tt. The layout fault, which runs the bl0 wire under a top-plate bus, raises the worst carry DNL to 0.197 LSB at ff_hot. The circuit fault, a bridge one digit too long (9.10 um for 8.10 um), makes the LSB sub-array weigh about 34 LSB, and the model then misses 93 codes at tt. The logic fault, which loads DOUT one cycle after DONE, gives 2229 failures in the logic bench.

The model rows come from the real-number model (`model/`, described in `doc/model.md`), which takes the bit weights of the extracted array, the comparator offset and the comparator noise from its own runs of the weights, offset and noise decks at each corner. The Monte Carlo of the model over the kit's MIM mismatch (`make model-mc`, 200 samples at tt, outside CI, record in `doc/model_mc.md`) keeps every sample within 0.5 LSB with no missing code, the worst at 0.285 LSB (run again on this circuit). The control logic is placed and routed by the stock OpenROAD flow (`doc/flow.md`), and its testbenches are described in `doc/logic_testbench.md`. The datasheet is `doc/datasheet.md`.

The convert bench converts eight DC inputs at the middle of codes 703, 4, 127, 256, 511, 512, 1019 and 767, back to back with START held high. The modes bench converts single-shot with START pulsed, ends conversions at codes 1023 and 0 with START low, raises PD in a conversion with most plates at VREF and converts 1 us after PD falls. It prints the drop of every MSB-side plate in the 100 ns after PD rises and after a launch that follows code 1023, as rows for bm4, and ends with an over-range sampling of 1.3 V after code 0, whose least and greatest top plate it prints apart from the rows (0.029 and 1.523 V at ss_cold, 0.054 and 1.275 V at tt, 0.100 and 1.106 V at ff_hot, every code right). With the drawn sampler the top plate therefore stays within the rails at 1.3 V at every corner. The sweep of the over-range input that set the datasheet's 1.29 V was made with the schematic blocks (`doc/notes/modes-overrange-input.md`). After a conversion that starts no new one the MSB-side plates keep their code until the next sampling, and with PD they float, so that no plate falls while the top reset closes (`doc/notes/ctrl-mode-changes.md`). The drivers bench measures every bottom plate 60 ns after its trial, and the carries bench finds the transition levels into and out of codes 32 and 512, the codes above the carries into bm0 and bm4, on transistors to 0.05 LSB by a servo on the input and compares them with the model. The widths of the carry codes 31 and 511 themselves are not measured on transistors, and the model's DNL rows hold them. The offset deck finds the flip by a binary search of VCM from the first decision on, to 6 uV at the comparator, and prints the step that the top reset leaves on the top plate (-0.020 mV at VIN at tt with the drawn sampler and its reset dummies, against -0.64 mV on the schematic without them).

The crossings outside CI (`make crossings`, record in `doc/crossings.md`, with the same extracted blocks) meet every row of the configuration at all seven: every code exact, the top plate from 0.112 V to 1.436 V, x from 0.394 V to 1.843 V, driver settling within 0.227 LSB (ss, 1.62 V, 125 C), codes 32 and 512 within 0.104 LSB of 1 LSB wide and their transition levels within 0.075 LSB of the model's. The latch decides within 14.4 ns (sf, 1.62 V, -40 C), the sampled error is at most 0.0076 LSB, and the recovery testbench reads at most 192 uV against 240 uV with no wrong decision. Three budgets of the architecture miss there, and `signoff/pending` lists them: the preamplifier's output time constant (4.11 to 4.74 ns at four hot crossings, against 4 ns), the settling of the preamplifier current after PD (566 ns at fs, 1.62 V, 125 C, against 500 ns) and the tail margin (98.4 mV at sf, 1.62 V, -40 C, against 100 mV).

## Run time

CI runs every bench at three corners, so its time is set by the longest decks. Each figure below was measured side by side with the deck before the change, with `signoff sim signoff/sar_adc.toml BENCH --corner CORNER -j 1`, one core a run:

| Deck | Before | After | Same figures |
|---|---|---|---|
| powerdown, a whole conversion and 6 us with a 1 ns step, now the MSB-side trials, KLU and a 100 ns step with time points before every clock edge | 762, 780, 824 s at tt, ss_cold, ff_hot | 119, 130, 117 s | current within 1.2 % (`doc/notes/powerdown-bench-run-time.md`) |
| offset, a 100 ns sampling phase, the search at a 0.5 ns step and the injection from a run of its own | 31.0 s at ff_hot | 11.0 s | six of eight runs identical; ff_hot and one sample one or two 12.5 uV search steps off at the comparator, beyond the deck's 6 uV resolution (`doc/notes/offset-deck-time-step.md`) |
| convert, KLU and a 5 ns longest step | 140, 139, 123 s at tt, ss_cold, ff_hot | 107, 98, 92 s | codes identical, top plate and x within 0.1 mV, bm4 dip within 2.6 mV |

The last CI run before these cuts took 1156 s wall on 8 cores, and the run after them 561 s wall and 2908 s CPU. With the four drawn blocks, their own configurations and the converter benches on the extracted comparator and sampler, the run that the results above come from took 684 s wall and 3509 s CPU of all its children, so a machine of 2 cores of the same speed would need about 1750 s, an estimate from the CPU time that assumes both cores stay busy.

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
