sar_preamp and sar_latch supply current with power-down high and the clock stopped

.csparam vdd={vdd}

vdd VDD 0 {vdd}
vpre VDDP 0 {vdd}
vlatch VDDL 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vclk clk_src 0 0
rclk clk_src latch_clk 50

* preamplifier and latch on supplies of their own, the bias on the common one
* both inputs at vcm, where the top-plate reset holds top in power-down
xbias pd vbp VDD 0 sar_bias
xpreamp VCM VCM outp outn vbp pd VDDP 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDDL 0 sar_latch
cw_vcm VCM 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_comp comp 0 10f
cw_compb comp_b 0 10f

.control
set num_threads=1
save i(vpre) i(vlatch) i(vdd) v(comp) v(comp_b)

* a transient, because a failed operating point would leave the latch undecided
tran 2n 3u
let preamp = -i(vpre)
let latch = -i(vlatch)
let bias = -i(vdd)
meas tran ipre avg preamp from=2u to=3u
meas tran ilatch avg latch from=2u to=3u
meas tran ibias avg bias from=2u to=3u
meas tran q find v(comp) at=3u
meas tran qb find v(comp_b) at=3u
let preamp_ua = 1e6*ipre
let latch_ua = 1e6*ilatch
let bias_ua = 1e6*ibias
let total = preamp_ua + latch_ua
if abs(q - qb) < vdd/2
  echo "leakage: the latch output is not settled (q $&q V, qb $&qb V)"
  quit 1
end
echo "preamp_ua = $&preamp_ua"
echo "latch_ua = $&latch_ua"
echo "bias_ua = $&bias_ua"
echo "leakage_ua = $&total"
.endc
.end
