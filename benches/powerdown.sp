sar_adc powerdown: pin currents with power-down high and the clock stopped
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
* the logic as its gate netlist in the kit's cells, so that its leakage counts
.include $ROOT/build/sar_ctrl_gates.spice

vin vin_src 0 {vref/2}

* clock stopped low, start low, power-down high
vclk clk_src 0 0
vstart start_src 0 0
vpd pd_src 0 {vdd}

.include $ROOT/benches/macro.inc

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
