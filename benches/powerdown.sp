sar_adc powerdown: pin currents with power-down high and the clock stopped, after the msb-side trials
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
* the logic as the routed netlist of the flow in the kit's cells, so that its leakage counts.
* The netlist leaves out tap and fill cells, which hold no devices in the kit's spice,
* and the flow places no decap cells.
.include $ROOT/build/sar_ctrl_gates.spice

* gear, because trapezoidal ringing in the supply current can outlast the run
.option method=gear

* solver and step control
* trtol=20 takes about a third fewer steps at the clock edges, and the figure moves by
* 0.2 percent at tt and less at ff_hot.
.option klu trtol=20

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* a conversion up to the last msb-side decision, so that the comparator's output latch holds
* a decision. Nothing sets that latch while pd is high, and from the operating point alone it
* can sit at its metastable point, where the macro draws about 90 uA at ff_hot.
* At pd the msb-side plates float with code 01111 and comp is high, as after a whole
* conversion of this input.
vin vin_src 0 {511.5*lsb}

* pd falls at 100 ns, the clock starts at 0.69 us and releases the logic in two edges,
* the conversion starts at 1 us, the clock stops low once d6 is decided (2.15 us)
* and pd rises at 2.2 us
* The clock edges are 100 ps rather than 1 ns. The slow ramp only costs steps in the
* input buffer and leaves the same state.
vclk clk_src 0 pulse(0 {vdd} {4.5*tclk} 100p 100p {tclk/2-100p} {tclk} 10)
vstart start_src 0 pwl(0 0 950n 0 951n {vdd} 1100n {vdd} 1101n 0)
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 2200n 0 2201n {vdd})

* time points 2 ns before every clock edge, on a node of their own
* A step of tens of ns straight into a clock edge flipped the count register at tt. These
* points make every edge start from a short step, while the idle parts keep long ones.
vmark mark 0 pwl(0 0 {4.5*tclk-2n} 0 {5*tclk-2n} 0 r={4.5*tclk-2n})

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save i(vdd) i(vref) i(vcm) v(xadc.comp) v(DONE)
+ v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(xadc.d10) v(xadc.d9) v(xadc.d8) v(xadc.d7) v(xadc.d6) v(xadc.d5) v(xadc.d4) v(xadc.d3)
+ v(xadc.d2) v(xadc.d1) v(xadc.d0) v(xadc.en) v(xadc.smp) v(xadc.rst) v(xadc.latch_clk)

* a maximum step, because ngspice otherwise holds every step to tstep
tran 1n 4.7u 0 100n
let tend = time[length(time) - 1]

* msb-side code at pd
let msb = (16*v(xadc.d10) + 8*v(xadc.d9) + 4*v(xadc.d8) + 2*v(xadc.d7) + v(xadc.d6))/vsupply
let code = -1
meas tran code find msb at=2.19u

* logic outputs in the window, all low but rst
let outputs = v(DONE) + v(xadc.d10) + v(xadc.en) + v(xadc.smp) + v(xadc.latch_clk)
foreach bit 0 1 2 3 4 5 6 7 8 9
  let outputs = outputs + v(DOUT$bit) + v(xadc.d$bit)
end
let outputs_max = vsupply
let rst_min = 0
meas tran outputs_max max outputs from=3.7u to=4.7u
meas tran rst_min min v(xadc.rst) from=3.7u to=4.7u

* measurement window, pd high and clk stopped
* each pin current is averaged with its sign before the magnitude is taken,
* so that numerical ringing from step to step is not rectified into current
meas tran supply_signed avg i(vdd) from=3.7u to=4.7u
meas tran reference_signed avg i(vref) from=3.7u to=4.7u
meas tran common_signed avg i(vcm) from=3.7u to=4.7u
let supply = abs(supply_signed)
let reference = abs(reference_signed)
let common = abs(common_signed)
let comp_level = vhalf
meas tran comp_level find v(xadc.comp) at=4.7u
let total = 1e6*(supply + reference + common)
let s = 1e6*supply
let r = 1e6*reference
let c = 1e6*common
echo "vdd $&s uA, vref $&r uA, vcm $&c uA, comp $&comp_level V"

* a comparator output between the rails means the latch was never set
let comp_set = (comp_level lt 0.1*vsupply) or (comp_level gt 0.9*vsupply)
if tend lt 4.7e-6
  echo "powerdown: the transient stopped at $&tend s"
else
  if abs(code - 15) gt 0.1
    echo "powerdown: the msb side held code $&code at pd, not 15"
  else
    if (outputs_max gt 0.1) or (rst_min lt 0.9*vsupply)
      echo "powerdown: a logic output is off its reset level, the logic is not in reset"
    else
      if comp_set = 0
        echo "powerdown: comp sits between the rails, the comparator latch is undecided"
      else
        echo "current_ua = $&total"
      end
    end
  end
end
.endc
.end
