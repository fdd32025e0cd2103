sar_adc offset: first decision of the comparator on its real input load
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk={1/6.5e6}
.param tr=1.5u
.param tramp={tr+6.5*tclk}
.param tfine={tramp+34*tclk}
.param span=6.4m
.param fine=0.32m
.csparam tclk={tclk}
.csparam tr={tr}
.csparam tramp={tramp}
.csparam tfine={tfine}
.csparam span={span}
.csparam fine={fine}
.csparam vhalf={vdd/2}
.csparam tstop={tfine+32.5*tclk}

* supplies and references, vin at mid scale
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vin vin_src 0 {vref/2}
rin vin_src VIN 1k

* vcm stays put through sampling and the alpha step, then ramps by +-span over 32 decisions
* and by +-fine over 32 more about the coarse flip, which the control section puts into vshift
vcm vcm_base 0 {vcm}
vcoarse vcm_coarse vcm_base pwl(0 0 {tramp-tclk} 0 {tramp} {-span} {tramp+32*tclk} {span}
+ {tramp+32.5*tclk} {span} {tramp+32.5*tclk+1n} 0)
vshift vcm_shift vcm_coarse dc 0
vfine vcm_src vcm_shift pwl(0 0 {tfine-tclk} 0 {tfine} {-fine} {tfine+32*tclk} {fine})
rcm vcm_src VCM 1k

* control as the sequencer drives it, through kit buffers
* sampling until tr, trial at tr + tclk/2, decisions from tr + tclk
* bm0 steps up and back for alpha, between the 2nd and 4th clocks
vpd pd_l 0 0
vsmp smp_l 0 pwl(0 {vdd} {tr+tclk/2} {vdd} {tr+tclk/2+0.1n} 0)
vrst rst_l 0 pwl(0 {vdd} {tr} {vdd} {tr+0.1n} 0)
ven en_l 0 pwl(0 0 {tr+tclk/2} 0 {tr+tclk/2+0.1n} {vdd})
vd10 d10_l 0 pwl(0 0 {tr+tclk/2} 0 {tr+tclk/2+0.1n} {vdd})
vd6 d6_l 0 pwl(0 0 {tr+2.5*tclk} 0 {tr+2.5*tclk+0.1n} {vdd} {tr+4.5*tclk} {vdd} {tr+4.5*tclk+0.1n} 0)
vlclk lclk_l 0 pulse(0 {vdd} {tr+tclk} 0.1n 0.1n {tclk/2} {tclk})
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
save v(top) v(VCM) v(bm0) v(comp) v(latch_clk)
let tcoarse = tramp + 32.1*tclk
stop when time > $&tcoarse
tran 0.5n $&tstop

* top reset injection, with the plates still until the sampling gates open half a cycle later
let tshut = tr - 5n
let topen = tr + 60n
meas tran top_shut find v(top) at=$&tshut
meas tran vcm_shut find v(VCM) at=$&tshut
meas tran top_open find v(top) at=$&topen
meas tran vcm_open find v(VCM) at=$&topen
let injection = 1000*((top_open - vcm_open) - (top_shut - vcm_shut))

* alpha from the one-unit step of bm0
let tbefore = tr + 2.4*tclk
let tafter = tr + 4.4*tclk
meas tran top0 find v(top) at=$&tbefore
meas tran top1 find v(top) at=$&tafter
meas tran plate0 find v(bm0) at=$&tbefore
meas tran plate1 find v(bm0) at=$&tafter
let alpha = 32*(top1 - top0)/(plate1 - plate0)

* first 0 to 1 decision along the coarse ramp
let step = 2*span/32
let flips = 0
let lastzero = -1
let firstone = -1
let previous = 0
let k = 0
repeat 32
  let tdecide = tramp + (k + 0.5)*tclk + 0.4*tclk
  meas tran q find v(comp) at=$&tdecide
  let bit = q gt vhalf
  if bit ne previous
    let flips = flips + 1
  end
  if bit = 0
    let lastzero = k
  end
  if (bit = 1) and (firstone < 0)
    let firstone = k
  end
  let previous = bit
  let k = k + 1
end
echo "coarse: flips $&flips, last 0 at $&lastzero, first 1 at $&firstone"
let coarse_inside = (flips eq 1) and (lastzero ge 0)
let shift = 0
if coarse_inside
  let shift = -span + step*(lastzero + firstone + 1)/2
end

* fine ramp about the coarse flip
* near the flip the previous decision moves the next by a few tens of uV, so 0 and 1 may
* alternate over a step or two; the flip is the middle of that band
delete all
alter vshift dc = $&shift
resume

let fstep = 2*fine/32
let first = -1
let lastzero = -1
let firstone = -1
let k = 0
repeat 32
  let tdecide = tfine + (k + 0.5)*tclk + 0.4*tclk
  meas tran q find v(comp) at=$&tdecide
  let bit = q gt vhalf
  if k = 0
    let first = bit
  end
  if bit = 0
    let lastzero = k
  end
  if (bit = 1) and (firstone < 0)
    let firstone = k
  end
  let last = bit
  let k = k + 1
end
let band = lastzero - firstone + 1
let band_uv = 1e6*fstep*band

echo "alpha $&alpha, first $&first, last $&last, last 0 at $&lastzero, first 1 at $&firstone"
let inside = coarse_inside and (first = 0) and (last = 1) and (band ge 0) and (band le 3)
if inside
  if alpha > 0.3
    let rflip = shift - fine + fstep*(lastzero + firstone + 1)/2
    let offset = 1000*rflip/alpha
    let offset_comparator = 1000*rflip
    let injection_vin = injection/alpha
    echo "comparator_offset_mv = $&offset_comparator"
    echo "decision_band_uv = $&band_uv"
    echo "input_offset_mv = $&offset"
    echo "injection_mv = $&injection"
    echo "injection_vin_mv = $&injection_vin"
  else
    echo "offset: alpha step not seen"
  end
else
  echo "offset: the fine ramp did not cross the flip once, within three steps"
end
.endc
.end
