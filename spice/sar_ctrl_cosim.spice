* sar_ctrl as a verilator model in d_cosim
* the deck holds the model line, for example
* .model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.subckt sar_ctrl_logic clk start pd comp smp rst en latch_clk
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done VDD VSS

* inputs, threshold at mid-supply
ain [clk start pd comp] [clk_l start_l pd_l comp_l] ctrl_in

* vector order as in rtl/sar_ctrl_cosim.v
acore [clk_l start_l pd_l comp_l]
+ [smp_l rst_l en_l latch_clk_l
+ d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l done_l]
+ sar_ctrl_vl

* outputs, ground referenced
aout [smp_l rst_l en_l latch_clk_l
+ d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l done_l]
+ [smp rst en latch_clk d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done] ctrl_out

.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p)

.ends sar_ctrl_logic
