# Hold delay cells in the power-down current at ss_cold

With the routed netlist of the flow, the powerdown testbench (benches/powerdown.sp, extracted array, other blocks as schematics) gives 0.040 uA at ss_cold, against 0.0035 uA with the netlist of plain Yosys synthesis. The split by scripts/powerdown_probe.py (window 5 to 6 us) puts 36 nA of it in the two sky130_fd_sc_hd__dlygate4sd3_1 cells that the flow's hold repair placed on start and ready, 18.0 nA each, while every other logic cell draws under 0.03 nA. At tt the whole macro draws 0.0058 uA, and at ff_hot 0.837 uA.

The cell is four static inverters, and with its input low no node of it should conduct. Its long pfet_01v8_hvt (W = 0.42 um, L = 0.5 um) falls in a model bin that plain ngspice rejects at ss, because Pclm and Dsub come out negative, so the 18 nA is most likely an artifact of that bin and not leakage. The row holds by two orders of magnitude, so the cells are kept.
