sar_adc offset: first decision of the comparator on its real input load
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk={1/6.5e6}
.param tr=100n
.param tmax=0.5n
.param decisions=10
.param span=6.4m
.csparam tclk={tclk}
.csparam tr={tr}
.csparam decisions={decisions}
.csparam span={span}
.csparam vhalf={vdd/2}
.csparam tmax={tmax}
.csparam tinjection={tr+70n}
.csparam tstop={tr+(decisions+0.97)*tclk}

* supplies and references, vin at mid scale
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vin vin_src 0 {vref/2}
rin vin_src VIN 1k

* vcm moves only by the shift that the control section sets between decisions
vcm vcm_base 0 {vcm}
vshift vcm_src vcm_base dc 0
rcm vcm_src VCM 1k

* control as the sequencer drives it, through kit buffers
* sampling until tr, trial at tr + tclk/2, decisions from tr + tclk as in a conversion,
* then bm0 steps up for alpha as soon as the last decision is read
vpd pd_l 0 0
vsmp smp_l 0 pwl(0 {vdd} {tr+tclk/2} {vdd} {tr+tclk/2+0.1n} 0)
vrst rst_l 0 pwl(0 {vdd} {tr} {vdd} {tr+0.1n} 0)
ven en_l 0 pwl(0 0 {tr+tclk/2} 0 {tr+tclk/2+0.1n} {vdd})
vd10 d10_l 0 pwl(0 0 {tr+tclk/2} 0 {tr+tclk/2+0.1n} {vdd})
vd6 d6_l 0 pwl(0 0 {tr+(decisions+0.5)*tclk} 0 {tr+(decisions+0.5)*tclk+0.1n} {vdd})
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

* top reset injection, with the plates still until the sampling gates open half a cycle later.
* The step read 60 ns after the reset opens moves by several uV with the maximum time step
* (8 uV at ss_cold between 0.1 and 0.2 ns), so it keeps the 0.2 ns step of its first
* figures in a short run of its own.
save v(top) v(VCM) v(vbp)
tran 0.2n $&tinjection
let tshut = tr - 5n
let topen = tr + 60n
let vbp_start = v(vbp)[0]
let vbp_shut = 1e3
let top_shut = 1e3
let vcm_shut = 1e3
let top_open = 1e3
let vcm_open = 1e3
meas tran vbp_shut find v(vbp) at=$&tshut
meas tran top_shut find v(top) at=$&tshut
meas tran vcm_shut find v(VCM) at=$&tshut
meas tran top_open find v(top) at=$&topen
meas tran vcm_open find v(VCM) at=$&topen
let injection = 1000*((top_open - vcm_open) - (top_shut - vcm_shut))
let opened = (top_shut lt 1e2) and (vcm_shut lt 1e2) and (top_open lt 1e2) and (vcm_open lt 1e2)

* the operating point is already the settled sampling state, so a short sampling phase
* is enough as long as the bias and the top plate are seen to stay where it put them
let settled = (abs(vbp_shut - vbp_start) lt 0.1m) and (abs(top_shut - vcm_shut) lt 10u)
set injection = "$&injection"
set opened = "$&opened"
set settled = "$&settled"
destroy all

* binary search of the vcm shift at which the decision flips, one decision a clock cycle
* from the first one on, as in a conversion. The top plate floats from tr on and leaks
* by about 20 uV/us at ff_hot, so a search that ran for microseconds longer than a
* conversion would read that drift as offset. The flip moves by up to 25 uV between
* maximum steps of 0.1, 0.2 and 0.5 ns, so the search takes the longest of them.
save v(top) v(bm0) v(comp)
let shift = 0
let step = span/2
let low = -2*span
let high = 2*span
let zeros = 0
let ones = 0
let k = 0
repeat $&decisions
  let tread = tr + (k + 1.4)*tclk
  let tnext = tr + (k + 1.5)*tclk
  delete all
  stop when time > $&tnext
  if k = 0
    tran 0.2n $&tstop 0 $&tmax
  else
    resume
  end
  meas tran q find v(comp) at=$&tread
  if q gt vhalf
    let ones = ones + 1
    if shift lt high
      let high = shift
    end
    let shift = shift - step
  else
    let zeros = zeros + 1
    if shift gt low
      let low = shift
    end
    let shift = shift + step
  end
  let step = step/2
  let k = k + 1
  if k lt decisions
    alter vshift dc = $&shift
  end
end
delete all
resume

* alpha from the one-unit step of bm0, read a cycle apart with the latch in reset both times
let tbefore = tr + (decisions - 0.05)*tclk
let tafter = tr + (decisions + 0.95)*tclk
let top0 = 1e3
let top1 = 1e3
let plate0 = 1e3
let plate1 = 1e3
meas tran top0 find v(top) at=$&tbefore
meas tran top1 find v(top) at=$&tafter
meas tran plate0 find v(bm0) at=$&tbefore
meas tran plate1 find v(bm0) at=$&tafter
let alpha = 0
if (top0 lt 1e2) and (top1 lt 1e2) and (plate0 lt 1e2) and (plate1 lt 1e2)
  let alpha = 32*(top1 - top0)/(plate1 - plate0)
end

* the flip lies between the highest shift that gave 0 and the lowest that gave 1. The
* previous decision can move the next by a few tens of uV, so the two may cross; the
* middle still holds, and the band says by how much
let band_uv = 1e6*(high - low)
echo "alpha $&alpha, $&zeros decisions 0 up to $&low V, $&ones decisions 1 down to $&high V"
let valid = 1
if $opened = 0
  echo "offset: the top plate was not read around the reset opening"
  let valid = 0
end
if $settled = 0
  echo "offset: the bias or the top plate still moved at the end of sampling"
  let valid = 0
end
if (zeros = 0) or (ones = 0) or (abs(band_uv) gt 100)
  echo "offset: the search found no flip within +-span, or decisions 0 and 1 crossed by more than 100 uV"
  let valid = 0
end
if alpha le 0.3
  echo "offset: alpha step not seen"
  let valid = 0
end
if valid
  let injection = $injection
  let rflip = (low + high)/2
  let offset = 1000*rflip/alpha
  let offset_comparator = 1000*rflip
  let injection_vin = injection/alpha
  echo "comparator_offset_mv = $&offset_comparator"
  echo "decision_band_uv = $&band_uv"
  echo "input_offset_mv = $&offset"
  echo "injection_mv = $&injection"
  echo "injection_vin_mv = $&injection_vin"
end
.endc
.end
