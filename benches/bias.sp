sar_bias settling after power-down falls, and the margins of the bias core and the preamplifier tail

* gear avoids trapezoidal ringing in the current of the supply source
.option method=gear

.param pdstart=1
.csparam vhalf={vdd/2}
.csparam vdd={vdd}

vdd VDD 0 {vdd}
vpre VDDP 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vpd pd_src 0 pwl(0 {pdstart*vdd} 200n {pdstart*vdd} 201n 0)
rpd pd_src pd 50
vclk clk_src 0 0
rclk clk_src latch_clk 50

* the preamplifier is the load of the bias, on a supply of its own to read its current
xbias pd vbp VDD 0 sar_bias
xpreamp VCM VCM outp outn vbp pd VDDP 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDD 0 sar_latch
cw_vcm VCM 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_comp comp 0 10f
cw_compb comp_b 0 10f

.control
set num_threads=1

* settling of the preamplifier supply current after pd falls
save v(pd) i(vpre)
tran 0.5n 2.2u
let current = -i(vpre)
let tfall = -1
meas tran tfall when v(pd)=$&vhalf fall=1
meas tran final avg current from=2.1u to=2.2u
if (tfall < 0) or (final < 1u)
  echo "bias: no power-down release, or no preamplifier current after it ($&final A)"
  quit 1
end
let outside = abs(current - final) gt 0.01*final
let tlast = vecmax(time*outside)
let settle = 1e9*(tlast - tfall)
let ifinal = 1e6*final
echo "preamplifier current $&ifinal uA"
echo "settle_ns = $&settle"

* margins above saturation at the operating point with pd low
* ngspice gives vds and vdsat of a pmos with the sign of an nmos, so vds - vdsat serves both
alterparam pdstart=0
reset
op
let vbias = v(vbp)
let kick = 1000*v(xbias.kick)
echo "vbp $&vbias V, kick $&kick mV"
* the tail units repeat xp1 of the bias core at the same gate voltage and current, so xp1 gives
* their vdsat; the drawn preamplifier has no fixed device names
let tail = 1000*(v(VDDP) - v(xpreamp.tail) - @m.xbias.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let core = vector(4)
let core[0] = 1000*(@m.xbias.xp1.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let core[1] = 1000*(@m.xbias.xp2.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xp2.msky130_fd_pr__pfet_01v8[vdsat])
let core[2] = 1000*(@m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let core[3] = 1000*(@m.xbias.xn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let p1 = core[0]
let p2 = core[1]
let n1 = core[2]
let n2 = core[3]
echo "core margins, xp1 $&p1 mV, xp2 $&p2 mV, xn1 $&n1 mV, xn2 $&n2 mV"
if vbias > vdd - 0.5
  echo "bias: the operating point has the core off (vbp $&vbias V)"
  quit 1
end
let coremin = vecmin(core)
echo "kick_mv = $&kick"
echo "tail_margin_mv = $&tail"
echo "core_margin_mv = $&coremin"
.endc
.end
