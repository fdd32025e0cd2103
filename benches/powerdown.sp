sar_adc powerdown: pin currents with power-down high and the clock stopped
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
* the logic as its gate netlist in the kit's cells, so that its leakage counts
.include $ROOT/build/sar_ctrl_gates.spice

vin vin_src 0 {vref/2}
rin vin_src VIN 1k

* supplies and references
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k

* clock stopped low, start low, power-down high
vclk clk_src 0 0
rclk clk_src CLK 50
vstart start_src 0 0
rstart start_src START 50
vpd pd_src 0 {vdd}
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
save i(vdd) i(vref) i(vcm) v(DONE) v(DOUT0)
* a transient, because a failed operating point would leave the flip-flops undecided
tran 2n 4u
let ivdd = abs(i(vdd))
let ivref = abs(i(vref))
let ivcm = abs(i(vcm))
meas tran supply avg ivdd from=3u to=4u
meas tran reference avg ivref from=3u to=4u
meas tran common avg ivcm from=3u to=4u
meas tran done_level find v(DONE) at=4u
let total = 1e6*(supply + reference + common)
let s = 1e6*supply
let r = 1e6*reference
let c = 1e6*common
echo "vdd $&s uA, vref $&r uA, vcm $&c uA"
if done_level < 0.1
  echo "current_ua = $&total"
else
  echo "powerdown: DONE is not low, the logic is not in reset"
end
.endc
.end
