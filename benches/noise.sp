sar_adc noise: preamplifier noise on its real loads, referred to its input and to VIN
* ngspice has no periodic noise analysis, so this is an estimate of the clocked comparator's noise
* from .noise of the preamplifier at its balanced operating point, with the latch in reset as its load

* klu gives wrong .noise results
.option sparse

* the source impedances are the bench's, so they are kept out of the noise (noisy=0)
vdd VDD 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k noisy=0
vin vin_src 0 {vcm}
rin vin_src VIN 1k noisy=0

* sampling gates and resets open, as at a decision
vrst rst_src 0 0
rrst rst_src rst 50 noisy=0
vsmp smp_src 0 0
rsmp smp_src smp 50 noisy=0
vsmpb smpb_src 0 {vdd}
rsmpb smpb_src smp_b 50 noisy=0
vpd pd_src 0 0
rpd pd_src pd 50 noisy=0
vclk clk_src 0 0
rclk clk_src latch_clk 50 noisy=0

* msb-side plates driven together (the vin path for alpha), lsb plates at VSS
vplates plates 0 dc 0 ac 1
rbm4 plates bm4 500 noisy=0
rbm3 plates bm3 500 noisy=0
rbm2 plates bm2 500 noisy=0
rbm1 plates bm1 500 noisy=0
rbm0 plates bm0 500 noisy=0
rbe plates be 500 noisy=0
rbl4 bl4 0 500 noisy=0
rbl3 bl3 0 500 noisy=0
rbl2 bl2 0 500 noisy=0
rbl1 bl1 0 500 noisy=0
rbl0 bl0 0 500 noisy=0

* comparator front end as in the converter
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xpreamp VCM top outp outn vbp pd VDD 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDD 0 sar_latch
xbias pd vbp VDD 0 sar_bias

* one load segment on its own, for the check that poly resistors make noise; the loads inside
* the drawn preamplifier have no fixed device names
vcheck check_src 0 dc 0 ac 0
xcheck check_src check 0 sky130_fd_pr__res_high_po w=0.35 l=15.75
ccheck check 0 1p
cw_top top 0 10f
cw_vcm VCM 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_comp comp 0 10f
cw_compb comp_b 0 10f

* top floats at a decision and its charge holds it near vcm, against the junction leakage of the
* open reset switch that would take it to VSS in an operating point; a noiseless 10 MOhm stands in
* for that charge, which adds no noise to a gate input, and alpha is read at 1 MHz, far above its corner
rhold top VCM 10meg noisy=0

.control
set num_threads=1
op
let offset = 1000*(v(top) - v(VCM))
let vbias = v(vbp)
echo "top - vcm $&offset mV, vbp $&vbias V"
if abs(offset) > 2
  echo "noise: top is $&offset mV from vcm, the preamplifier is not balanced"
  quit 1
end

* alpha from the msb-side plates, gain from top to the differential output
ac dec 1 100k 1meg
let topmag = abs(v(top))
let outmag = abs(v(outp) - v(outn))
let alpha = topmag[1]
let gain = outmag[0]/topmag[0]
echo "alpha = $&alpha"
echo "gain = $&gain"
set alpha = "$&alpha"
set gain = "$&gain"

* a poly resistor must show its thermal noise, which res_xhigh_po loses: the segment with
* 1 pF gives sqrt(kT/C), 64 uV at 27 C
noise v(check) vcheck dec 20 100 1g 1
let polynoise = 1e6*onoise_total
echo "poly_noise_uv = $&polynoise"
if polynoise < 30
  echo "noise: the poly resistor makes no noise"
  quit 1
end

* 100 Hz is the inverse of a 4096-sample record at 500 kS/s, so slower flicker noise counts as offset;
* 1 GHz is far above the preamplifier pole (about 40 MHz) and above what the latch can follow
noise v(outp,outn) vplates dec 20 100 1g 1
let output = onoise_total

let input = 1e6*output/$gain
let atvin = input/$alpha
echo "output noise $&output V rms"
echo "input_noise_uv = $&input"
echo "vin_noise_uv = $&atvin"
.endc
.end
