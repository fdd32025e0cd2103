sar_adc injection: step and drift of the top plate and x after their resets open
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tr=1.5u
.csparam tr={tr}
.csparam tstop={tr+8.1u}

* supplies and references, vin at mid scale
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vin vin_src 0 {vref/2}
rin vin_src VIN 1k

vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k

* the top and x resets open at tr; the sampling gates stay closed and the drivers off,
* so the plates stay at vin and only the resets' charge and leakage move the top plate
vpd pd_l 0 0
vsmp smp_l 0 {vdd}
vrst rst_l 0 pwl(0 {vdd} {tr} {vdd} {tr+0.1n} 0)
ven en_l 0 0
vd10 d10_l 0 0
vd6 d6_l 0 0
vlclk lclk_l 0 0
vzero zero 0 0

xbpd pd_l 0 0 VDD VDD pd sky130_fd_sc_hd__buf_2
xbsmp smp_l 0 0 VDD VDD smp sky130_fd_sc_hd__buf_2
xismp smp 0 0 VDD VDD smp_b sky130_fd_sc_hd__inv_2
xbrst rst_l 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2
xben en_l 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
xblclk lclk_l 0 0 VDD VDD latch_clk sky130_fd_sc_hd__buf_2
xbd10 d10_l 0 0 VDD VDD d10 sky130_fd_sc_hd__buf_2
xbd6 d6_l 0 0 VDD VDD d6 sky130_fd_sc_hd__buf_2
xbd0 zero 0 0 VDD VDD dlow sky130_fd_sc_hd__buf_2

* the analog front end of sar_adc, wired as in spice/sar_adc.spice
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xdriver d10 dlow dlow dlow d6 dlow dlow dlow dlow dlow dlow en VREF VDD 0 bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 sar_driver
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
save v(top) v(x) v(VCM)
tran 0.1n $&tstop

* each node against vcm, just before the resets open and at three times after
compose offsets values -5n 60n 2u 8u
let top_vcm = vector(4)
let x_vcm = vector(4)
let found = 0
let k = 0
repeat 4
  let t = tr + offsets[k]
  let top_v = 1e3
  let x_v = 1e3
  let vcm_v = 1e3
  meas tran top_v find v(top) at=$&t
  meas tran x_v find v(x) at=$&t
  meas tran vcm_v find v(VCM) at=$&t
  if (top_v < 1e2) and (x_v < 1e2) and (vcm_v < 1e2)
    let found = found + 1
    let top_vcm[k] = top_v - vcm_v
    let x_vcm[k] = x_v - vcm_v
  end
  let k = k + 1
end

if found = 4
  let injection = 1000*(top_vcm[1] - top_vcm[0])
  let x_injection = 1000*(x_vcm[1] - x_vcm[0])
  let drift_2us = 1000*(top_vcm[2] - top_vcm[1])
  let drift_8us = 1000*(top_vcm[3] - top_vcm[1])
  echo "injection_mv = $&injection"
  echo "x_injection_mv = $&x_injection"
  echo "drift_2us_mv = $&drift_2us"
  echo "drift_8us_mv = $&drift_8us"
else
  echo "injection: the top plate, x or vcm not measured at all four times"
end
.endc
.end
