sar_adc carries: transition levels at the lsb and msb carries, vin servoed between back-to-back conversions
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=20p

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam tclk={tclk}
.csparam lsb={lsb}

* first probe of each search in lsb, the model's level at this corner when the carries bench runs the deck
.param start32=32
.param start33=33
.param start512=512
.param start513=513
.csparam start32={start32}
.csparam start33={start33}
.csparam start512={start512}
.csparam start513={start513}

* vin holds between alters, which the servo makes just after each DONE
vin vin_src 0 dc {start32*lsb}

* clock, start and power-down through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vstart start_src 0 pwl(0 0 950n 0 951n {vdd})
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)

.include $ROOT/benches/macro.inc

.control
set num_threads=1
save v(DONE) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)

compose targets values 32 33 512 513
let starts = vector(4)
let starts[0] = start32
let starts[1] = start33
let starts[2] = start512
let starts[3] = start513
let levels = vector(4)
let found = vector(4)*0

* the bracket closes to resolution lsb, and widens from it while the codes show the level outside
let resolution = 0.05
let per_level = 24
let most = 40
let conversions = 0
let running = 0
let failed = 0

* conversion n ends at the rising clock edge 1 us + n * 2 us, and its code is read 20 ns later.
* vin moves right there, 365 ns before the next sampling instant.
let tread_after = 20n
let tstop = 1e-6 + (most + 1)*2e-6

let index = 0
repeat 4
  let target = targets[index]
  let x = starts[index]
  let step = resolution
  let has_low = 0
  let has_high = 0
  let low = 0
  let high = 0
  let tries = 0
  let closed = 0
  while (closed = 0) and (failed = 0) and (tries < per_level) and (conversions < most)
    let tries = tries + 1
    let conversions = conversions + 1
    let vset = x*lsb
    alter vin dc = $&vset

    let tedge = 1e-6 + conversions*2e-6
    let tnext = tedge + tread_after
    delete all
    stop when time > $&tnext
    if running = 0
      let running = 1
      tran 1n $&tstop
    else
      resume
    end

    * done must rise at this edge, and every bit must sit at a rail when read
    let last = length(time) - 1
    let tnow = time[last]
    let tfrom = tedge - tclk/2
    let tdone = -1
    meas tran tdone when v(DONE)=$&vhalf rise=1 td=$&tfrom
    if (tnow < tnext) or (tdone < tfrom) or (tdone > tnext - 5n)
      echo "carries: no DONE at conversion $&conversions (simulated to $&tnow s, DONE at $&tdone s)"
      let failed = 1
    else
      let bits = vector(10)*0
      let bits[9] = v(DOUT9)[last]
      let bits[8] = v(DOUT8)[last]
      let bits[7] = v(DOUT7)[last]
      let bits[6] = v(DOUT6)[last]
      let bits[5] = v(DOUT5)[last]
      let bits[4] = v(DOUT4)[last]
      let bits[3] = v(DOUT3)[last]
      let bits[2] = v(DOUT2)[last]
      let bits[1] = v(DOUT1)[last]
      let bits[0] = v(DOUT0)[last]
      let between = 10*mean((bits gt 0.1*vsupply) and (bits lt 0.9*vsupply))
      let code = floor(10*mean((bits gt vhalf)*(2^vector(10))) + 0.5)
      let delay = 1e9*(tdone - tedge)
      echo "conversion $&conversions: T$&target search, vin $&x lsb, code $&code, DONE $&delay ns after the clock edge"
      if between > 0
        echo "carries: DOUT between the rails at conversion $&conversions"
        let failed = 1
      end
    end

    if failed = 0
      if code >= target
        let has_high = 1
        let high = x
      else
        let has_low = 1
        let low = x
      end
      if has_low and has_high
        if high - low < 1.001*resolution
          let closed = 1
        else
          let x = (low + high)/2
        end
      else
        if has_high
          let x = high - step
        else
          let x = low + step
        end
        let step = 2*step
      end
    end
  end

  if closed = 1
    let levels[index] = (low + high)/2
    let found[index] = 1
  else
    if failed = 0
      echo "carries: T$&target not closed to $&resolution lsb after $&tries conversions, $&conversions in all"
    end
  end
  let index = index + 1
end

* levels at vin in lsb of vref/1024, printed only when closed
let level = levels[0]
if found[0] = 1
  echo "t32_lsb = $&level"
end
let level = levels[1]
if found[1] = 1
  echo "t33_lsb = $&level"
end
let level = levels[2]
if found[2] = 1
  echo "t512_lsb = $&level"
end
let level = levels[3]
if found[3] = 1
  echo "t513_lsb = $&level"
end
echo "conversions = $&conversions"
.endc
.end
