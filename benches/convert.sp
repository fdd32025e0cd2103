sar_adc convert: eight dc inputs back to back
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam tclk={tclk}

* conversion n starts at 1 us + n * 13 clocks (13 clocks are 2 us)
* vin moves 600 ns into the conversion before, after the sampling instant
.param t1=1.6u t2=3.6u t3=5.6u t4=7.6u t5=9.6u t6=11.6u t7=13.6u
vin vin_src 0 pwl(0 {703.5*lsb}
+ {t1} {703.5*lsb} {t1+1n} {4.5*lsb}
+ {t2} {4.5*lsb} {t2+1n} {127.5*lsb}
+ {t3} {127.5*lsb} {t3+1n} {256.5*lsb}
+ {t4} {256.5*lsb} {t4+1n} {511.5*lsb}
+ {t5} {511.5*lsb} {t5+1n} {512.5*lsb}
+ {t6} {512.5*lsb} {t6+1n} {1019.5*lsb}
+ {t7} {1019.5*lsb} {t7+1n} {767.5*lsb})

* clock, start and power-down through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vstart start_src 0 pwl(0 0 950n 0 951n {vdd})
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)

.include $ROOT/benches/macro.inc

* klu, about a tenth faster than the sparse solver on this size of circuit
.option klu

.control
set num_threads=1
save v(CLK) v(START) v(xadc.top) v(xadc.x) v(xadc.bm4) v(xadc.smp) v(DONE) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
* the error control sets the step at every edge, so the longest step is 5 ns rather than the
* 1 ns of the print step. Codes stayed, top plate and x moved by under 0.1 mV, the bm4 dip by up to 2.6 mV.
tran 1n 17.1u 0 5n

compose ideal values 703 4 127 256 511 512 1019 767
let worst = -1
let seen = 0
let n = 0
repeat 8
  let n = n + 1
  let tdone = -1
  meas tran tdone when v(DONE)=$&vhalf rise=$&n
  let texpect = 1e-6 + n*2e-6
  if abs(tdone - texpect) < tclk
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
    echo "conversion $&n: code $&code, ideal $&expect"
    if error > worst
      let worst = error
    end
  end
end

if seen = 8
  echo "max_error_lsb = $&worst"
else
  echo "convert: only $&seen of 8 conversions finished"
end

* top plate from the first rising clock edge that sees START
* the logic outputs are undefined for the first nanoseconds, so that stretch is left out
let tstart = -1
let tfirst = -1
meas tran tstart when v(START)=$&vhalf rise=1
if tstart > 0
  meas tran tfirst when v(CLK)=$&vhalf rise=1 td=$&tstart
end
if tfirst > 0
  let top_low = 1e3
  let top_high = -1e3
  meas tran top_low min v(xadc.top) from=$&tfirst to=17.1u
  meas tran top_high max v(xadc.top) from=$&tfirst to=17.1u
  if (top_low < 1e2) and (top_high > -1e2)
    let headroom = vsupply - top_high
    echo "top_min_v = $&top_low"
    echo "top_max_v = $&top_high"
    echo "top_headroom_v = $&headroom"
  else
    echo "convert: top plate extremes not measured"
  end

  * lsb-side top plate, same window
  let x_low = 1e3
  meas tran x_low min v(xadc.x) from=$&tfirst to=17.1u
  let x_when = -1
  meas tran x_when min_at v(xadc.x) from=$&tfirst to=17.1u
  let x_high = -1e3
  meas tran x_high max v(xadc.x) from=$&tfirst to=17.1u
  if (x_low < 1e2) and (x_when > 0) and (x_high > -1e2)
    echo "x_min_v = $&x_low"
    echo "x_max_v = $&x_high"

    * where it falls: conversion count from 1, half cycle from 0 as in the timing table
    let x_half = floor((x_when - tfirst)/(tclk/2) + 0.5)
    let x_conversion = floor(x_half/26) + 1
    let x_half = x_half - 26*(x_conversion - 1)
    echo "x_min_conversion = $&x_conversion"
    echo "x_min_half_cycle = $&x_half"
  else
    echo "convert: least x not measured"
  end

  * least x over the msb trials (half cycles 5 to 16), where only the bridge moves it,
  * and over the lsb trials (16 to 25)
  let x_msb = 1e3
  let x_lsb = 1e3
  let found = 0
  let n = 0
  repeat 8
    let x_from = tfirst + (26*n + 5)*tclk/2
    let x_mid = tfirst + (26*n + 16)*tclk/2
    let x_to = tfirst + (26*n + 25)*tclk/2
    let n = n + 1
    let lowest = 1e3
    let lowest_lsb = 1e3
    meas tran lowest min v(xadc.x) from=$&x_from to=$&x_mid
    meas tran lowest_lsb min v(xadc.x) from=$&x_mid to=$&x_to
    if (lowest < 1e2) and (lowest_lsb < 1e2)
      let found = found + 1
      if lowest < x_msb
        let x_msb = lowest
      end
      if lowest_lsb < x_lsb
        let x_lsb = lowest_lsb
      end
    end
  end
  if found = 8
    echo "x_msb_min_v = $&x_msb"
    echo "x_lsb_min_v = $&x_lsb"
  else
    echo "convert: x over the trials found in only $&found of 8 conversions"
  end
else
  echo "convert: no clock edge after START, top plate window not found"
end

* fall of bm4 in the first trial, from its sampled value
* the msb trial drives bm4 up and the other plates down, so any fall means the pull-up lost
let dipmax = -1
let found = 0
let k = 0
repeat 8
  let k = k + 1
  let topen = -1
  if tfirst > 0
    meas tran topen when v(xadc.smp)=$&vhalf fall=$&k td=$&tfirst
  end
  if topen > 0
    let tend = topen + tclk/2
    let held = -1
    let lowest = 1e3
    meas tran held find v(xadc.bm4) at=$&topen
    meas tran lowest min v(xadc.bm4) from=$&topen to=$&tend
    if (held > -1) and (lowest < 1e2)
      let found = found + 1
      let dip = 1000*(held - lowest)
      echo "conversion $&k: bm4 sampled at $&held V, least $&lowest V"
      if dip > dipmax
        let dipmax = dip
      end
    end
  end
end
if found = 8
  echo "bm4_dip_mv = $&dipmax"
else
  echo "convert: bm4 first trial found in only $&found of 8 conversions"
end
.endc
.end
