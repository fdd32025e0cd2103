sar_preamp gain and output time constant for a 1 mV step at the top plate

.param tstep=1u
.param delta=1m
.csparam tstep={tstep}
.csparam delta={delta}

* supplies and references
vdd VDD 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vin vin_src 0 {vcm}
rin vin_src VIN 1k

* top reset to vcm until 200 ns, then left floating as at a decision
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rrst rst_src rst 50
vsmp smp_src 0 0
rsmp smp_src smp 50
vsmpb smpb_src 0 {vdd}
rsmpb smpb_src smp_b 50
vpd pd_src 0 0
rpd pd_src pd 50
vclk clk_src 0 0
rclk clk_src latch_clk 50

* bm4 rests at mid-scale and steps down so that top falls by about delta (bm4 carries about 0.42 of a plate step to top)
vbm4 bm4_src 0 pwl(0 {vref/2} {tstep} {vref/2} {tstep+1n} {vref/2 - delta/0.42})
rbm4 bm4_src bm4 500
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

* comparator front end as in the converter, latch in reset
* the blocks' schematics are read here for the preamplifier's own configuration; under the
* converter's configuration the sign-off supplies every block and these copies are dropped
.include "$ROOT/spice/sar_sample.spice"
.include "$ROOT/spice/sar_cdac.spice"
.include "$ROOT/spice/sar_latch.spice"
.include "$ROOT/spice/sar_bias.spice"
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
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
tran 0.05n 1.4u

let input = v(VCM) - v(top)
let output = v(outp) - v(outn)

* levels before the step and 300 ns after it
let tbefore = tstep - 1n
let tafter = tstep + 300n
let in0 = 0
let in1 = 0
let out0 = 0
let out1 = 0
meas tran in0 find input at=$&tbefore
meas tran in1 find input at=$&tafter
meas tran out0 find output at=$&tbefore
meas tran out1 find output at=$&tafter
let step = in1 - in0
if abs(step - delta) > 0.3*delta
  echo "preamp: input step of $&step V, not about $&delta V"
  quit 1
end
let gain = (out1 - out0)/step
echo "gain = $&gain"

* time constant from the 90 % to 99 % part of the output step
* the output is held against gain times the input of the moment, because the floating top
* plate leaks by up to 20 uV/us at 125 C, and against the level 300 ns on that drift alone
* added about 1 ns to the time constant at the hot corners
let settled = 1 - (gain*(input - in0) - (output - out0))/(out1 - out0)
let t90 = -1
let t99 = -1
meas tran t90 when settled=0.9 rise=1 from=$&tstep
meas tran t99 when settled=0.99 rise=1 from=$&tstep
if (t90 > tstep) and (t99 > t90)
  let tau = 1e9*(t99 - t90)/ln(10)
  echo "tau_ns = $&tau"
else
  echo "preamp: the output did not reach 99 % of its step"
end
.endc
.end
