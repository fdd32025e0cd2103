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

* clock, start and power-down through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vstart start_src 0 pwl(0 0 950n 0 951n {vdd})
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)

.include $ROOT/benches/macro.inc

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
