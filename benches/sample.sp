sar_sample sampled error after a full-scale input step at the start of tracking

.param tclk={1/6.5e6}
.param lsb={vref/1024}
.param t1=100n
.param t2={t1 + 5*tclk}
.param edge=0.2n
.csparam vedge={vdd-1m}
.csparam vfull={vref}
.csparam lsb={lsb}
.csparam tclk={tclk}
.csparam t1={t1}
.csparam t2={t2}
.csparam tstop={t2 + 2.5*tclk + 20n}

* vin steps from 0 to vref as the first tracking starts and back to 0 as the second starts
vin vin_src 0 pwl(0 0 {t1} 0 {t1+1n} {vref} {t2} {vref} {t2+1n} 0)
rin vin_src VIN 1k

* supplies and references
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k

* Each tracking window as the sequencer sets it: smp and rst rise at the launch, rst falls at
* half cycle 5 and smp at half cycle 6, where en rises. Before the first launch the drivers hold
* code 0 with the top reset closed, as after a single conversion, and between the windows they
* set code 1023 (bm4..bm0 at vref, be at vss).
vsmp smp_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+3*tclk} {vdd} {t1+3*tclk+edge} 0
+ {t2} 0 {t2+edge} {vdd})
rsmp smp_src smp 50
vsmpb smpb_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+3*tclk} 0 {t1+3*tclk+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0)
rsmpb smpb_src smp_b 50
vrst rst_src 0 pwl(0 {vdd} {t1+2.5*tclk} {vdd} {t1+2.5*tclk+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+2.5*tclk} {vdd} {t2+2.5*tclk+edge} 0)
rrst rst_src rst 50
ven en_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+3*tclk} 0 {t1+3*tclk+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0)
ren en_src en 50
vcode code_src 0 pwl(0 0 {t1+3*tclk} 0 {t1+3*tclk+edge} {vdd})
rcode code_src code 50
vlow low_src 0 0
rlow low_src low 50
vpd pd 0 0
vlclk latch_clk 0 0

* the front end as in the converter
* the neighbours' schematics serve the sampler's own configuration; under the converter's
* configuration the sign-off supplies every block and these copies are dropped
.include "$ROOT/spice/sar_cdac.spice"
.include "$ROOT/spice/sar_driver.spice"
.include "$ROOT/spice/sar_preamp.spice"
.include "$ROOT/spice/sar_latch.spice"
.include "$ROOT/spice/sar_bias.spice"
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xdriver code code code code code low low low low low low en VREF VDD 0 bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 sar_driver
xpreamp VCM top outp outn vbp pd VDD 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDD 0 sar_latch
xbias pd vbp VDD 0 sar_bias

* wire loads between blocks, as in the top netlist
cw_top top 0 10f
cw_vcm VCM 0 10f
cw_vin VIN 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_comp comp 0 10f
cw_compb comp_b 0 10f
cw_bm4 bm4 0 10f
cw_bm3 bm3 0 8f
cw_bm2 bm2 0 6f
cw_bm1 bm1 0 5f
cw_bm0 bm0 0 5f
cw_be be 0 5f
cw_bl4 bl4 0 8f
cw_bl3 bl3 0 6f
cw_bl2 bl2 0 5f
cw_bl1 bl1 0 5f
cw_bl0 bl0 0 5f
cw_smp smp 0 20f
cw_smpb smp_b 0 20f
cw_rst rst 0 10f
cw_en en 0 10f

.control
set num_threads=1
save v(rst) v(bm4) v(bm3) v(bm2) v(bm1) v(bm0) v(be)
tran 1n $&tstop

* Each window is read 1 ns before rst starts to fall, at the end of tracking. The error is the
* input's final level less the plate voltage, averaged over the 32 units. Within the edge the
* plates stand up to 3 mV lower at tt, because the edge pulls top and the plates down together
* before the switch is off; that feedthrough is the injection step of the offset deck.
let found = 0
let rising = 1e3
let falling = 1e3
let k = 0
repeat 2
  let launch = t1
  let target = vfull
  if k = 1
    let launch = t2
    let target = 0
  end
  let from = launch + tclk
  let topen = -1
  meas tran topen when v(rst)=$&vedge fall=1 td=$&from
  let tread = topen - 1n
  let v4 = 1e3
  let v3 = 1e3
  let v2 = 1e3
  let v1 = 1e3
  let v0 = 1e3
  let ve = 1e3
  if abs(topen - launch - 2.5*tclk) < 5n
    meas tran v4 find v(bm4) at=$&tread
    meas tran v3 find v(bm3) at=$&tread
    meas tran v2 find v(bm2) at=$&tread
    meas tran v1 find v(bm1) at=$&tread
    meas tran v0 find v(bm0) at=$&tread
    meas tran ve find v(be) at=$&tread
  end
  let upper = 16*(target - v4) + 8*(target - v3) + 4*(target - v2)
  let error = (upper + 2*(target - v1) + (target - v0) + (target - ve))/32/lsb
  let valid = (v4 lt 1e2) + (v3 lt 1e2) + (v2 lt 1e2) + (v1 lt 1e2) + (v0 lt 1e2) + (ve lt 1e2)
  if valid = 6
    let found = found + 1
    if k = 0
      let rising = error
    else
      let falling = error
    end
  end
  let k = k + 1
end

if found = 2
  let worst = abs(rising)
  if abs(falling) > worst
    let worst = abs(falling)
  end
  echo "error_rise_lsb = $&rising"
  echo "error_fall_lsb = $&falling"
  echo "error_lsb = $&worst"
else
  echo "sample: the plates were read in only $&found of 2 windows"
end
.endc
.end
