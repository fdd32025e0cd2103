sar_adc power: supply and reference power over ten conversions
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.param tclk={1/6.5e6}
.csparam vhalf={vdd/2}

* conversions start at 1 us and every 2 us after, ten of them end at 21 us
* vin ramps over the range so every plate switches
vin vin_src 0 pwl(0 0.05 21u 1.15)
rin vin_src VIN 1k

* supplies and references
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k

* clock, start and power-down through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src CLK 50
vstart start_src 0 pwl(0 0 950n 0 951n {vdd})
rstart start_src START 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src PD 50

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

.control
set num_threads=1
save v(DONE) v(VDD) v(VREF) i(vdd) i(vref)
tran 1n 21.1u

* ten done pulses must have been seen
let tdone = -1
meas tran tdone when v(DONE)=$&vhalf rise=10
if abs(tdone - 21e-6) < 1e-7
  let psupply = -v(VDD)*i(vdd)
  let preference = -v(VREF)*i(vref)
  meas tran pvdd avg psupply from=1u to=21u
  meas tran pvref avg preference from=1u to=21u
  let total = 1e6*(pvdd + pvref)
  let supply = 1e6*pvdd
  let reference = 1e6*pvref
  echo "supply $&supply uW, reference $&reference uW"
  echo "total_uw = $&total"
else
  echo "power: ten conversions not seen by 21 us"
end
.endc
.end
