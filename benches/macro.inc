* sar_adc with its pins as the benches drive and load them
* VIN, CLK, START and PD come from the deck as vin_src, clk_src, start_src and pd_src

rin vin_src VIN 1k
rclk clk_src CLK 50
rstart start_src START 50
rpd pd_src PD 50

* supplies and references
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k

xadc VIN VREF VCM CLK START PD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDD 0 sar_adc

* output loads
cl9 DOUT9 0 10f
cl8 DOUT8 0 10f
cl7 DOUT7 0 10f
cl6 DOUT6 0 10f
cl5 DOUT5 0 10f
cl4 DOUT4 0 10f
cl3 DOUT3 0 10f
cl2 DOUT2 0 10f
cl1 DOUT1 0 10f
cl0 DOUT0 0 10f
cldone DONE 0 10f
