# Place and route of sar_ctrl

The control logic is placed and routed by the stock OpenROAD-flow-scripts flow for sky130hd, from its own synthesis of `rtl/sar_ctrl.sv` to the routed and extracted block. `make flow` runs it with the design settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`, and writes every result, report and log under `build/flow`. The run starts afresh each time, uses one thread and gives the same DEF, netlist and SPEF on every run. It takes about 75 s on one core.

`make all` includes the flow, because the powerdown testbench needs the routed netlist when the gate netlist is built. `scripts/routed_ctrl.ys` reads `6_final.v` with the tt Liberty for the pin directions, and `scripts/gate_netlist.py` maps it onto the kit's cell SPICE as `build/sar_ctrl_gates.spice`. The netlist leaves out the tap and fill cells, which hold no devices in the kit's SPICE, and the flow places no decap cells.

## Constraints

Every pin of the block meets a sky130_fd_sc_hd__buf_2 of the top level. The comparator latch fires in the clk-low half, so comp is timed from the falling edge.

| Item | Value |
|---|---|
| clk | 153.85 ns (6.5 MHz) |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 5 fF (buf_2 input and wire) |
| start, pd input delay | 0 to 46.2 ns after the rising edge |
| comp input delay | 0 to 46.2 ns after the falling edge |
| output delay | 0 to 46.2 ns before the rising edge |
| pd hold | not checked, because the release passes the two-flop synchroniser |
| derate | 5% early and late |

The flow repairs timing at two corners, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), with a hold margin of 0.2 ns. The kit has no 125 C Liberty for sky130_fd_sc_hd, so the slow corner is the 100 C one. The parasitics come from one extraction with the platform's RCX rules, which both corners use.

## Flow bench

The flow bench (`scripts/flow_bench.py`, command bench `flow`) reads the flow's results and prints the figures below. It times the final database with its SPEF in OpenSTA (`scripts/flow_sta.tcl`) at each corner, takes the routing violations from the last iteration of the detailed router, and computes the power with the tt Liberty. The power is OpenSTA's estimate with the tt Liberty for continuous conversions with start held high, pd low, comp toggling half the cycles, and the activity of every other net propagated. It is not a simulation: the routed netlist simulated on transistors in continuous conversion draws more. The bench fails when a result is missing or older than the RTL, the configuration or the constraints, when the router's log and report disagree, and when a line of a report cannot be read.

| Figure | Value |
|---|---|
| setup slack, slow | 28.545 ns |
| setup slack, fast | 30.013 ns |
| hold slack, slow | 0.483 ns |
| hold slack, fast | 0.195 ns |
| routing violations | 0 |
| logic power at tt, 6.5 MHz, Liberty estimate | 17.89 uW |

All figures come from the routed and extracted layout. The worst setup path runs from released, the falling-edge flip-flop of the top-plate release, to rst, and has half a cycle less the output delay. The worst hold path is the second stage of the reset synchroniser, which the flow's hold margin sets.

## Block

| Item | Value |
|---|---|
| die | 66.1 x 66.1 um |
| cell area | 2077 um2, 55% of the core |
| flip-flops | 33 (31 dfrtp_1, 1 dfrtp_2, 1 dfrtn_1) |
| logic cells | 204, of which 8 clkbuf_8 in the clock tree and 28 clkdlybuf4s15_1 and 2 dlygate4sd3_1 delay cells |
| tap cells | 48 |

With the routed netlist, the powerdown testbench (`benches/powerdown.sp`, with the array, sampler, preamplifier and latch extracted) gives 0.556 uA at ff_hot against 5 uA in the CI run, 0.0085 uA at tt and 0.042 uA at ss_cold. On the circuit before the comparator and sampler were drawn it gave 0.553 uA at ff_hot, and a split of that testbench by `scripts/powerdown_probe.py --split` (window 3.7 to 4.7 us) put 0.298 uA of it in the logic cells, 0.055 uA in the top-level buffers and 0.199 uA in the analog blocks, 0.019 uA of that in sar_driver (doc/notes/driver-enable-edges.md). Before the enable path of sar_driver was changed the testbench gave 1.88 uA, 1.33 uA of it in sar_driver and 0.314 uA in the logic. On that circuit the macro drew 0.0056 uA at tt and 0.040 uA at ss_cold, which an earlier split put mostly in the two hold delay cells.
