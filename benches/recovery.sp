sar_preamp overdrive recovery: a 0.45 V trial, then a 0.3 mV residue of the other sign

.param half={0.5/6.5e6}
.param period={1/6.5e6}
.param tstart=1u
.param over=0.45
.param residue=0.3m
.csparam half={half}
.csparam period={period}
.csparam tstart={tstart}
.csparam residue={residue}
.csparam vhalf={vdd/2}
.csparam tstop={tstart + 12/6.5e6}

* supplies and references
vdd VDD 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vpd pd_src 0 0
rpd pd_src pd 50

* top is the array's top plate, fed through 1 kOhm so that the kick of the input pair is
* absorbed by the array as in the converter; trials change at the falling latch clock,
* half a clock before the next decision
* clocks 0 to 5: +0.45 V, then -0.3 mV for five decisions; clocks 6 to 11: -0.45 V, then +0.3 mV
vtop top_src 0 pwl(0 {vcm}
+ {tstart} {vcm} {tstart+1n} {vcm+over}
+ {tstart+period} {vcm+over} {tstart+period+1n} {vcm-residue}
+ {tstart+6*period} {vcm-residue} {tstart+6*period+1n} {vcm-over}
+ {tstart+7*period} {vcm-over} {tstart+7*period+1n} {vcm+residue})
rtop top_src top 1k
rbm4 bm4 0 500
rbm3 bm3 0 500
rbm2 bm2 0 500
rbm1 bm1 0 500
rbm0 bm0 0 500
rbe be 0 500
rbl4 bl4 0 500
rbl3 bl3 0 500
rbl2 bl2 0 500
rbl1 bl1 0 500
rbl0 bl0 0 500

* latch clock high for the second half of every clock
vclk clk_src 0 pulse(0 {vdd} {tstart+half} 1n 1n {half-1n} {period})
rclk clk_src latch_clk 50

* comparator as in the converter
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xpreamp VCM top outp outn vbp pd VDD 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDD 0 sar_latch
xbias pd vbp VDD 0 sar_bias
cw_top top 0 10f
cw_vcm VCM 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_comp comp 0 10f
cw_compb comp_b 0 10f

.control
set num_threads=1
save v(top) v(VCM) v(outp) v(outn) v(comp)
tran 0.1n $&tstop
let input = v(VCM) - v(top)
let output = v(outp) - v(outn)

* every decision against the sign of the residue source (comp high when top is below vcm)
compose expect values 0 1 1 1 1 1 1 0 0 0 0 0
let wrong = 0
let k = 0
repeat 12
  let tread = tstart + k*period + half + 60n
  let q = -10
  meas tran q find v(comp) at=$&tread
  if q < -1
    echo "recovery: no latch output at decision $&k"
    quit 1
  end
  let bit = q gt vhalf
  if bit ne expect[k]
    let wrong = wrong + 1
    echo "decision $&k wrong"
  end
  let k = k + 1
end

* preamplifier output 1 ns before the latch clock, right after the overdrive and settled
let tfirst = tstart + period + half - 1n
let tlast = tstart + 5*period + half - 1n
let firstneg = 0
let lastneg = 0
let inneg = 0
let firstpos = 0
let lastpos = 0
let inpos = 0
meas tran firstneg find output at=$&tfirst
meas tran lastneg find output at=$&tlast
meas tran inneg find input at=$&tfirst
let tfirst = tfirst + 6*period
let tlast = tlast + 6*period
meas tran firstpos find output at=$&tfirst
meas tran lastpos find output at=$&tlast
meas tran inpos find input at=$&tfirst
let gain = (lastneg - lastpos)/(2*residue)
if gain < 1
  echo "recovery: the settled outputs give a gain of $&gain"
  quit 1
end

* input-referred error of the output at each decision after an overdrive
let errorneg = 1e6*(firstneg - lastneg)/gain
let errorpos = 1e6*(firstpos - lastpos)/gain
let worst = errorneg
if abs(errorpos) > abs(errorneg)
  let worst = errorpos
end
let inneg = 1000*inneg
let inpos = 1000*inpos
echo "input before the decisions after an overdrive: $&inneg mV and $&inpos mV"
echo "gain = $&gain"
echo "recovery_error_uv = $&worst"
echo "wrong_decisions = $&wrong"
.endc
.end
