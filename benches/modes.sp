sar_adc modes: single-shot conversions, power-down mid-conversion and wake-up
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.param vover=1.3
.csparam vhalf={vdd/2}
.csparam tclk={tclk}

* launches at rising edges 6, 23, 40, 57, 79, 96 and 113 (edge n at (n + 0.5) tclk)
*   1  1023.5 lsb, ends with START low
*   2  0.5 lsb, its sampling takes the held plates from VREF to 0 V
*   3  1023.5 lsb after code 0
*   4  1015.5 lsb, PD rises in half cycle 17.5 and falls 1 us before launch 5
*   5  4.5 lsb, started 1 us after PD falls
*   6  0.5 lsb
*   7  vover, over range after code 0, run only through its first trial
.param ta={6.5*tclk} tb={23.5*tclk} tc={40.5*tclk} td={57.5*tclk}
.param te={79.5*tclk} tf={96.5*tclk} tg={113.5*tclk}
.param tpdrise={td+8.75*tclk} tpdfall={te-1u}
.csparam tpdrise={tpdrise}
.csparam tg={tg}
.csparam ttrial1={ta+3*tclk}
.csparam tlaunch4={td}
.csparam vin4={1015.5*lsb}
.csparam tend={tg+4*tclk}

* vin moves 600 ns after each launch, past the sampling instant
vin vin_src 0 pwl(0 {1023.5*lsb}
+ {ta+600n} {1023.5*lsb} {ta+601n} {0.5*lsb}
+ {tb+600n} {0.5*lsb} {tb+601n} {1023.5*lsb}
+ {tc+600n} {1023.5*lsb} {tc+601n} {1015.5*lsb}
+ {td+600n} {1015.5*lsb} {td+601n} {4.5*lsb}
+ {te+600n} {4.5*lsb} {te+601n} {0.5*lsb}
+ {tf+600n} {0.5*lsb} {tf+601n} {vover})

* one rising edge inside each START pulse
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vstart start_src 0 pwl(0 0
+ {ta-50n} 0 {ta-49n} {vdd} {ta+75n} {vdd} {ta+76n} 0
+ {tb-50n} 0 {tb-49n} {vdd} {tb+75n} {vdd} {tb+76n} 0
+ {tc-50n} 0 {tc-49n} {vdd} {tc+75n} {vdd} {tc+76n} 0
+ {td-50n} 0 {td-49n} {vdd} {td+75n} {vdd} {td+76n} 0
+ {te-50n} 0 {te-49n} {vdd} {te+75n} {vdd} {te+76n} 0
+ {tf-50n} 0 {tf-49n} {vdd} {tf+75n} {vdd} {tf+76n} 0
+ {tg-50n} 0 {tg-49n} {vdd} {tg+75n} {vdd} {tg+76n} 0)
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0
+ {tpdrise} 0 {tpdrise+1n} {vdd} {tpdfall} {vdd} {tpdfall+1n} 0)

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save v(CLK) v(START) v(PD) v(xadc.top) v(xadc.x) v(DONE)
+ v(xadc.bm4) v(xadc.bm3) v(xadc.bm2) v(xadc.bm1) v(xadc.bm0) v(xadc.be)
+ v(xadc.xdriver.pg4) v(xadc.xdriver.ng3) v(xadc.xdriver.ng2) v(xadc.xdriver.ng1) v(xadc.xdriver.ng0)
+ v(xadc.xdriver.nge)
+ v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
tran 1n $&tend

compose edges values 6 23 40 57 79 96 113
let launches = (edges + 0.5)*tclk

* conversion 4 is cut short by PD and 7 does not finish
compose finished values 1 2 3 5 6
compose ideal values 1023 0 1023 4 0
let worst = -1
let seen = 0
let n = 0
repeat 5
  let n = n + 1
  let k = finished[n-1]
  let tdone = -1
  meas tran tdone when v(DONE)=$&vhalf rise=$&n
  let texpect = launches[k-1] + 13*tclk
  if abs(tdone - texpect) < tclk/2
    let seen = seen + 1
    let tread = tdone + tclk/2
    meas tran b9 find v(DOUT9) at=$&tread
    meas tran b8 find v(DOUT8) at=$&tread
    meas tran b7 find v(DOUT7) at=$&tread
    meas tran b6 find v(DOUT6) at=$&tread
    meas tran b5 find v(DOUT5) at=$&tread
    meas tran b4 find v(DOUT4) at=$&tread
    meas tran b3 find v(DOUT3) at=$&tread
    meas tran b2 find v(DOUT2) at=$&tread
    meas tran b1 find v(DOUT1) at=$&tread
    meas tran b0 find v(DOUT0) at=$&tread
    let code = 512*(b9 gt vhalf) + 256*(b8 gt vhalf) + 128*(b7 gt vhalf) + 64*(b6 gt vhalf) + 32*(b5 gt vhalf)
    let code = code + 16*(b4 gt vhalf) + 8*(b3 gt vhalf) + 4*(b2 gt vhalf) + 2*(b1 gt vhalf) + (b0 gt vhalf)
    let expect = ideal[n-1]
    let error = abs(code - expect)
    echo "conversion $&k: code $&code, ideal $&expect"
    if error > worst
      let worst = error
    end
  end
end

if seen = 5
  echo "max_error_lsb = $&worst"
else
  echo "modes: only $&seen of 5 conversions finished on time"
end

* top plate and x from the first rising clock edge that sees START up to launch 7
let tstart = -1
let tfirst = -1
meas tran tstart when v(START)=$&vhalf rise=1
if tstart > 0
  meas tran tfirst when v(CLK)=$&vhalf rise=1 td=$&tstart
end
if (tfirst > 0) and (tfirst < launches[0] + tclk/2)
  let top_low = 1e3
  let top_high = -1e3
  let x_low = 1e3
  let x_high = -1e3
  meas tran top_low min v(xadc.top) from=$&tfirst to=$&tg
  meas tran top_high max v(xadc.top) from=$&tfirst to=$&tg
  meas tran x_low min v(xadc.x) from=$&tfirst to=$&tg
  meas tran x_high max v(xadc.x) from=$&tfirst to=$&tg
  if (top_low < 1e2) and (top_high > -1e2) and (x_low < 1e2) and (x_high > -1e2)
    echo "top_min_v = $&top_low"
    echo "top_max_v = $&top_high"
    echo "x_min_v = $&x_low"
    echo "x_max_v = $&x_high"
  else
    echo "modes: top plate or x extremes not measured"
  end

  * where the extremes fall, launch to launch
  let n = 0
  repeat 6
    let window_start = launches[n]
    let n = n + 1
    let window_end = launches[n]
    if n = 1
      let window_start = tfirst
    end
    let low = 1e3
    let high = -1e3
    let low_at = -1
    meas tran low min v(xadc.top) from=$&window_start to=$&window_end
    meas tran low_at min_at v(xadc.top) from=$&window_start to=$&window_end
    meas tran high max v(xadc.top) from=$&window_start to=$&window_end
    if (low < 1e2) and (high > -1e2) and (low_at > 0)
      let low_ns = 1e9*(low_at - launches[n-1])
      echo "launch $&n to the next: top from $&low V ($&low_ns ns after launch) to $&high V"
    end
  end
else
  echo "modes: no clock edge after START, top plate window not found"
end

* power-down with most plates at VREF, and the launch after code 1023
* d and en fall together at both, and a pull-down that conducts before its enable falls pulls its
* plate down from VREF. At the launch the plates go on to meet VIN, so the drop is taken below
* the lower of VIN and the plate's own level.
let tpd = -1
meas tran tpd when v(PD)=$&vhalf rise=1
if abs(tpd - tpdrise) < 5n
  let tpd_to = tpd + 100n
  let top_pd_low = 1e3
  meas tran top_pd_low min v(xadc.top) from=$&tpd to=$&tpd_to
  if top_pd_low < 1e2
    echo "pd rise: top least $&top_pd_low V"
  else
    echo "modes: top plate at the PD edge not measured"
  end
else
  echo "modes: PD edge not found"
end
* be waits at VSS before launch 4 and tracks VIN after it, so it shows that the launch was seen
let tlaunch_to = tlaunch4 + 100n
let tsampled = tlaunch4 + 300n
let be_sampled = -1
meas tran be_sampled find v(xadc.be) at=$&tsampled
let launch_seen = be_sampled gt vin4/2
if launch_seen = 0
  echo "modes: launch 4 not seen, be at $&be_sampled V 300 ns after it"
end
foreach plate bm4 bm3 bm2 bm1 bm0 be
  if abs(tpd - tpdrise) < 5n
    let before = -1
    let least = 1e3
    meas tran before find v(xadc.$plate) at=$&tpd
    meas tran least min v(xadc.$plate) from=$&tpd to=$&tpd_to
    if (before > -1) and (least < 1e2)
      let drop = 1000*(before - least)
      echo "pd rise: $plate $&before V before, least $&least V"
      echo "pd_{$plate}_drop_mv = $&drop"
    else
      echo "modes: $plate at the PD edge not measured"
    end
  end
  let before = -1
  let least = 1e3
  meas tran before find v(xadc.$plate) at=$&tlaunch4
  meas tran least min v(xadc.$plate) from=$&tlaunch4 to=$&tlaunch_to
  if launch_seen and (before > -1) and (least < 1e2)
    let level = before
    if vin4 < before
      let level = vin4
    end
    let drop = 1000*(level - least)
    echo "launch 4: $plate $&before V before, least $&least V"
    echo "launch_{$plate}_drop_mv = $&drop"
  else
    echo "modes: $plate at launch 4 not measured"
  end
end

* first trial of launch 1, where en alone rises
* the pull-up of bm4 must turn on no later than any pull-down, or bm4 follows the falling plates
let trial_from = ttrial1 - 2n
let trial_to = ttrial1 + 20n
let t_pullup = -1
meas tran t_pullup when v(xadc.xdriver.pg4)=$&vhalf fall=1 from=$&trial_from to=$&trial_to
let t_pulldown = 1
foreach gate ng3 ng2 ng1 ng0 nge
  let t_gate = -1
  meas tran t_gate when v(xadc.xdriver.$gate)=$&vhalf rise=1 from=$&trial_from to=$&trial_to
  if t_gate < 0
    let t_pulldown = -1
  end
  if (t_pulldown > 0) and (t_gate < t_pulldown)
    let t_pulldown = t_gate
  end
end
if (t_pullup > 0) and (t_pulldown > 0)
  let ahead = 1e12*(t_pulldown - t_pullup)
  echo "first_trial_pullup_ahead_ps = $&ahead"
else
  echo "modes: driver gates at the first trial not measured"
end

* over-range sampling after code 0 and its first trial, outside the rows' window
let over_low = 1e3
let over_high = -1e3
meas tran over_low min v(xadc.top) from=$&tg to=$&tend
meas tran over_high max v(xadc.top) from=$&tg to=$&tend
if (over_low < 1e2) and (over_high > -1e2)
  echo "overrange_top_min_v = $&over_low"
  echo "overrange_top_max_v = $&over_high"
else
  echo "modes: over-range top plate not measured"
end
.endc
.end
