sar_preamp overdrive recovery with more capacitance on the VCM pin than the macro has

.param half={0.5/6.5e6}
.param period={1/6.5e6}
.param tstart=1u
.param over=0.45
.param residue=0.3m
.csparam half={half}
.csparam period={period}
.csparam tstart={tstart}
.csparam residue={residue}
.csparam tstop={tstart + 12/6.5e6}

* supplies and references
vdd VDD 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vpd pd_src 0 0
rpd pd_src pd 50

* the capacitor that is swept, a bench element only
cextra VCM 0 1f

* top plate as in the recovery testbench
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
save v(top) v(VCM) v(outp) v(outn)

* output 1 ns before the latch clock, right after each overdrive and settled
let tfirstneg = tstart + period + half - 1n
let tlastneg = tstart + 5*period + half - 1n
let tfirstpos = tfirstneg + 6*period
let tlastpos = tlastneg + 6*period

foreach extra 1f 4p 16p
  alter cextra c=$extra
  tran 0.1n $&tstop
  let output = v(outp) - v(outn)

  let firstneg = -10
  let lastneg = -10
  let firstpos = -10
  let lastpos = -10
  meas tran firstneg find output at=$&tfirstneg
  meas tran lastneg find output at=$&tlastneg
  meas tran firstpos find output at=$&tfirstpos
  meas tran lastpos find output at=$&tlastpos
  if firstneg < -1 or lastneg < -1 or firstpos < -1 or lastpos < -1
    echo "recovery_vcm: an output was not measured with $extra on VCM"
    quit 1
  end
  let gain = (lastneg - lastpos)/(2*residue)
  if gain < 1
    echo "recovery_vcm: the settled outputs give a gain of $&gain with $extra on VCM"
    quit 1
  end

  * input-referred error, the worse of the two overdrives
  let errorneg = 1e6*(firstneg - lastneg)/gain
  let errorpos = 1e6*(firstpos - lastpos)/gain
  let worst = errorneg
  if abs(errorpos) > abs(errorneg)
    let worst = errorpos
  end
  echo "recovery_error_uv_$extra = $&worst"
end
.endc
.end
