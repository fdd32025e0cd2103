* sar_adc top level
* the logic is the subcircuit sar_ctrl_logic, cosimulated (spice/sar_ctrl_cosim.spice)
* or a gate netlist (build/sar_ctrl_gates.spice); the bench includes one of them
.subckt sar_adc VIN VREF VCM CLK START PD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDD VSS

* input buffers
xbclk CLK VSS VSS VDD VDD clk_i sky130_fd_sc_hd__buf_2
xbstart START VSS VSS VDD VDD start_i sky130_fd_sc_hd__buf_2
xbpd PD VSS VSS VDD VDD pd_i sky130_fd_sc_hd__buf_2

* control logic
xctrl clk_i start_i pd_i comp smp_l rst_l en_l lclk_l
+ d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l done_l
+ VDD VSS sar_ctrl_logic

* control buffers
xbsmp smp_l VSS VSS VDD VDD smp sky130_fd_sc_hd__buf_2
xismp smp VSS VSS VDD VDD smp_b sky130_fd_sc_hd__inv_2
xbrst rst_l VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2
xben en_l VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xblclk lclk_l VSS VSS VDD VDD latch_clk sky130_fd_sc_hd__buf_2
xbd10 d10_l VSS VSS VDD VDD d10 sky130_fd_sc_hd__buf_2
xbd9 d9_l VSS VSS VDD VDD d9 sky130_fd_sc_hd__buf_2
xbd8 d8_l VSS VSS VDD VDD d8 sky130_fd_sc_hd__buf_2
xbd7 d7_l VSS VSS VDD VDD d7 sky130_fd_sc_hd__buf_2
xbd6 d6_l VSS VSS VDD VDD d6 sky130_fd_sc_hd__buf_2
xbd5 d5_l VSS VSS VDD VDD d5 sky130_fd_sc_hd__buf_2
xbd4 d4_l VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_2
xbd3 d3_l VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_2
xbd2 d2_l VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_2
xbd1 d1_l VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_2
xbd0 d0_l VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2

* output buffers
xbo9 dout9_l VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_2
xbo8 dout8_l VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_2
xbo7 dout7_l VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_2
xbo6 dout6_l VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_2
xbo5 dout5_l VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
xbo4 dout4_l VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
xbo3 dout3_l VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
xbo2 dout2_l VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
xbo1 dout1_l VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
xbo0 dout0_l VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
xbdone done_l VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

* analog blocks
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD VSS sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 VSS sar_cdac
xdriver d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en VREF VDD VSS bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 sar_driver
xpreamp VCM top outp outn vbp pd_i VDD VSS sar_preamp
xlatch outp outn latch_clk comp comp_b VDD VSS sar_latch
xbias pd_i vbp VDD VSS sar_bias

* wire loads between blocks
cw_top top VSS 10f
cw_vcm VCM VSS 10f
cw_vin VIN VSS 10f
cw_vbp vbp VSS 20f
cw_outp outp VSS 5f
cw_outn outn VSS 5f
cw_comp comp VSS 10f
cw_compb comp_b VSS 10f
cw_bm4 bm4 VSS 10f
cw_bm3 bm3 VSS 8f
cw_bm2 bm2 VSS 6f
cw_bm1 bm1 VSS 5f
cw_bm0 bm0 VSS 5f
cw_be be VSS 5f
cw_bl4 bl4 VSS 8f
cw_bl3 bl3 VSS 6f
cw_bl2 bl2 VSS 5f
cw_bl1 bl1 VSS 5f
cw_bl0 bl0 VSS 5f
cw_smp smp VSS 20f
cw_smpb smp_b VSS 20f
cw_rst rst VSS 10f
cw_en en VSS 10f
cw_lclk latch_clk VSS 10f
cw_d10 d10 VSS 5f
cw_d9 d9 VSS 5f
cw_d8 d8 VSS 5f
cw_d7 d7 VSS 5f
cw_d6 d6 VSS 5f
cw_d5 d5 VSS 5f
cw_d4 d4 VSS 5f
cw_d3 d3 VSS 5f
cw_d2 d2 VSS 5f
cw_d1 d1 VSS 5f
cw_d0 d0 VSS 5f
cw_pd pd_i VSS 10f

.ends sar_adc
