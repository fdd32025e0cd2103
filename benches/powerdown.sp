sar_adc powerdown: pin currents with power-down high and the clock stopped, after one conversion
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
* the logic as the routed netlist of the flow in the kit's cells, so that its leakage counts.
* The netlist leaves out tap and fill cells, which hold no devices in the kit's spice,
* and the flow places no decap cells.
.include $ROOT/build/sar_ctrl_gates.spice

* gear, because trapezoidal ringing in the supply current can outlast the run
.option method=gear

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* one conversion before power-down, so that the comparator's output latch holds a decision.
* Nothing sets that latch while pd is high, and from the operating point alone it can sit
* at its metastable point, where the macro draws about 90 uA at ff_hot.
vin vin_src 0 {511.5*lsb}

* pd falls at 100 ns, the conversion runs from 1 us to 3 us, pd rises at 3.5 us
* and the clock stops low after its 24th cycle (3.69 us)
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk} 24)
vstart start_src 0 pwl(0 0 950n 0 951n {vdd} 1100n {vdd} 1101n 0)
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 3500n 0 3501n {vdd})

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save i(vdd) i(vref) i(vcm) v(DONE) v(xadc.comp)
tran 1n 6u

* conversion finished
let tdone = -1
meas tran tdone when v(DONE)=$&vhalf rise=1
let done_seen = abs(tdone - 3e-6) lt 50e-9

* measurement window, pd high and clk stopped
* each pin current is averaged with its sign before the magnitude is taken,
* so that numerical ringing from step to step is not rectified into current
meas tran supply_signed avg i(vdd) from=5u to=6u
meas tran reference_signed avg i(vref) from=5u to=6u
meas tran common_signed avg i(vcm) from=5u to=6u
let supply = abs(supply_signed)
let reference = abs(reference_signed)
let common = abs(common_signed)
let done_level = vsupply
let comp_level = vhalf
meas tran done_level find v(DONE) at=6u
meas tran comp_level find v(xadc.comp) at=6u
let total = 1e6*(supply + reference + common)
let s = 1e6*supply
let r = 1e6*reference
let c = 1e6*common
echo "vdd $&s uA, vref $&r uA, vcm $&c uA, comp $&comp_level V"

* a comparator output between the rails means the latch was never set
let comp_set = (comp_level lt 0.1*vsupply) or (comp_level gt 0.9*vsupply)
if done_seen = 0
  echo "powerdown: the conversion before power-down did not finish"
else
  if done_level gt 0.1
    echo "powerdown: DONE is not low, the logic is not in reset"
  else
    if comp_set = 0
      echo "powerdown: comp sits between the rails, the comparator latch is undecided"
    else
      echo "current_ua = $&total"
    end
  end
end
.endc
.end
