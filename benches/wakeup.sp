sar_adc wakeup: conversions started 1 us after power-down falls
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.csparam vhalf={vdd/2}
.csparam tclk={tclk}

* two wake-ups 4 us apart (26 clocks)
* pd falls at 150 ns, the conversion starts at the rising edge 1 us later (1153.8 ns)
* and ends at 3153.8 ns; pd rises again at 3.5 us
vin vin_src 0 pwl(0 {64.5*lsb} 4u {64.5*lsb} 4.001u {960.5*lsb})

* clock, start and power-down through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vstart start_src 0 pwl(0 0 1080n 0 1081n {vdd} 1300n {vdd} 1301n 0
+ 5080n 0 5081n {vdd} 5300n {vdd} 5301n 0)
vpd pd_src 0 pwl(0 {vdd} 150n {vdd} 151n 0 3500n 0 3501n {vdd} 4150n {vdd} 4151n 0)

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save v(DONE) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
tran 1n 7.3u

compose ideal values 64 960
let worst = -1
let seen = 0
let n = 0
repeat 2
  let n = n + 1
  let tdone = -1
  meas tran tdone when v(DONE)=$&vhalf rise=$&n
  let texpect = 3.1538e-6 + (n - 1)*4e-6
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
    echo "wake-up $&n: code $&code, ideal $&expect"
    if error > worst
      let worst = error
    end
  end
end

if seen = 2
  echo "max_error_lsb = $&worst"
else
  echo "wakeup: only $&seen of 2 conversions finished"
end
.endc
.end
