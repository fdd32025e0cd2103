sar_latch decision time for a 0.25 LSB input at three input common modes

.param half={0.5/6.5e6}
.param period={1/6.5e6}
.param tstart=200n
.param lsb={vref/1024}
.csparam half={half}
.csparam period={period}
.csparam tstart={tstart}
.csparam vhalf={vdd/2}
.csparam tstop={tstart + 13/6.5e6}

vdd VDD 0 {vdd}

* 0.25 lsb straight at the latch, without the preamplifier gain, so this is the slow case
* the sign changes at every falling clock, so q toggles at every correct decision
* common mode 0.35 V for decisions 0 to 4, 0.5 V for 5 to 8, 0.65 V for 9 to 12
vcommon common 0 pwl(0 0.35 {tstart+5*period} 0.35 {tstart+5*period+1n} 0.5
+ {tstart+9*period} 0.5 {tstart+9*period+1n} 0.65)
vplus plus_src common pulse({-lsb/8} {lsb/8} {tstart+period} 1n 1n {period-1n} {2*period})
vminus minus_src common pulse({lsb/8} {-lsb/8} {tstart+period} 1n 1n {period-1n} {2*period})

* each input is fed as the preamplifier output feeds it, through its load resistance (about 88 kOhm)
* and its drain capacitance (about 50 fF, from its 4.4 ns time constant)
rplus plus_src inp 88k
rminus minus_src inn 88k
cplus inp 0 50f
cminus inn 0 50f

* latch clock high for the second half of every clock
vclk clk_src 0 pulse(0 {vdd} {tstart+half} 1n 1n {half-1n} {period})
rclk clk_src latch_clk 50

xlatch inp inn latch_clk q qb VDD 0 sar_latch
cw_q q 0 10f
cw_qb qb 0 10f

.control
set num_threads=1
save v(latch_clk) v(q) v(inp) v(inn)
tran 0.02n $&tstop

* decision 0 only sets the state; q must toggle in every later evaluation
let worst = -1
let wrong = 0
let k = 0
repeat 13
  let tedge = tstart + half + k*period
  let tread = tedge + half - 5n
  let level = -10
  meas tran level find v(q) at=$&tread
  let bit = level gt vhalf
  let expect = k - 2*floor(k/2)
  if (level < -1) or (bit ne expect)
    let wrong = wrong + 1
    echo "decision $&k wrong or missing"
  end
  if k > 0
    let tfrom = tedge - 2n
    let tclock = -1
    let tflip = -1
    meas tran tclock when v(latch_clk)=$&vhalf rise=1 from=$&tfrom
    meas tran tflip when v(q)=$&vhalf cross=1 from=$&tfrom
    if (tclock > 0) and (tflip > tclock) and (tflip < tread)
      let delay = 1e9*(tflip - tclock)
      echo "decision $&k: $&delay ns"
      if delay > worst
        let worst = delay
      end
    else
      let wrong = wrong + 1
      echo "decision $&k: no decision in the evaluation phase"
    end
  end
  let k = k + 1
end

if wrong = 0
  echo "decision_ns = $&worst"
else
  echo "latch: $&wrong decisions wrong or missing"
end
.endc
.end
