# sar_ctrl gate count above the aim

The control logic was aimed at about 30 flip-flops and 80 gates in sky130_fd_sc_hd. Synthesis of rtl/sar_ctrl.sv with scripts/synth_ctrl.ys (tt Liberty, dfflibmap and the default abc script) gives 32 flip-flops and 94 other cells (two of them conb_1 tie cells), 1399 um2 in all.

The extra gates come from the enable multiplexers of the ten DOUT flip-flops and from the per-bit set and decide logic of the eleven D flip-flops, which decode the 4-bit step counter. An area-oriented abc script (map -a with sizing) was tried once and gave 136 cells, so the default script is kept.

The overrun costs area and a little leakage only. With pd high and clk stopped the gate netlist leaked 0.14 uA at ff_hot against the 2.5 uA budget, in a run of the logic alone that is not kept. In the powerdown testbench (benches/powerdown.sp, schematic, the logic as its gate netlist) the whole macro draws 0.696 uA at ff_hot, of which the logic cells take 0.136 uA (split by scripts/powerdown_probe.py). A one-hot trial pointer or clock-gated DOUT flip-flops could remove some of these gates, but neither was tried.

The powerdown testbench now takes the routed netlist of the flow, 197 logic cells with the port, clock and repair buffers (Place and route of sar_ctrl, Block). There the whole macro draws 0.837 uA at ff_hot and the logic cells 0.277 uA (benches/powerdown.sp, extracted array, other blocks as schematics, split by scripts/powerdown_probe.py).
