sar_cdac weights: bit weights of the array from its top-plate response
* sar_sample, sar_preamp and sar_bias are cells of the converter's configuration but not of the
* array's own, so the deck includes them from the project; where they are cells, sign-off drops these copies
.include $ROOT/spice/sar_sample.spice
.include $ROOT/spice/sar_preamp.spice
.include $ROOT/spice/sar_bias.spice

.param tslot=400n
.param tlevel=100n
.param tfirst=600n
.param swing=4m
.csparam tslot={tslot}
.csparam tlevel={tlevel}
.csparam tfirst={tfirst}
.csparam tstop={tfirst + 12*tslot}

* supplies and references
vdd VDD 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vin vin_src 0 {vcm}
rin vin_src VIN 1k

* resets close until 100 ns, then stay open as during a conversion, so top and x keep only
* the leakage paths of the off switches
vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rrst rst_src rst 50
vsmp smp_src 0 0
rsmp smp_src smp 50
vsmpb smpb_src 0 {vdd}
rsmpb smpb_src smp_b 50
vpd pd_src 0 0
rpd pd_src pd 50

* the array with its converter neighbours
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xpreamp VCM top outp outn vbp pd VDD 0 sar_preamp
xbias pd vbp VDD 0 sar_bias
cw_top top 0 10f
cw_vbp vbp 0 20f
cw_outp outp 0 5f
cw_outn outn 0 5f

* plate drives, one slot each, vin first (slot 0)
* each plate rests at half its step and visits high, low, high in its own slot, so every response
* is centred on the rest level of top and a linear leakage drift cancels
* plate steps are scaled to move top by about the same small swing, which keeps the preamplifier
* near its linear range; its input capacitance moves with its gain, so larger steps read the msb weights high
xbm4 bm4 plate slot=5 amp={swing/0.75*1024/512} vinamp={swing/0.75}
xbm3 bm3 plate slot=4 amp={swing/0.75*1024/256} vinamp={swing/0.75}
xbm2 bm2 plate slot=3 amp={swing/0.75*1024/128} vinamp={swing/0.75}
xbm1 bm1 plate slot=2 amp={swing/0.75*1024/64} vinamp={swing/0.75}
xbm0 bm0 plate slot=1 amp={swing/0.75*1024/32} vinamp={swing/0.75}
xbe be plate slot=6 amp={swing/0.75*1024/32} vinamp={swing/0.75}
xbl4 bl4 plate slot=7 amp={swing/0.75*1024/16} rise=300n
xbl3 bl3 plate slot=8 amp={swing/0.75*1024/8} rise=300n
xbl2 bl2 plate slot=9 amp={min(vref, swing/0.75*1024/4)} rise=300n
xbl1 bl1 plate slot=10 amp={vref} rise=300n
xbl0 bl0 plate slot=11 amp={vref} rise=300n

* 500 ohm is about the on-resistance of the drivers
* msb-side plates reach their rest level while top is reset, so top rests near vcm, and lsb plates
* after x is released, so x stays above VSS
.subckt plate out slot=1 amp=1 vinamp=0 rise=50n
.param start={tfirst + slot*tslot}
vown own 0 pwl(0 0 {rise} 0 {rise+1n} {amp/2}
+ {start} {amp/2} {start+1n} {amp}
+ {start+tlevel} {amp} {start+tlevel+1n} 0
+ {start+2*tlevel} 0 {start+2*tlevel+1n} {amp}
+ {start+3*tlevel} {amp} {start+3*tlevel+1n} {amp/2})
vvin drive own pwl(0 0
+ {tfirst} 0 {tfirst+1n} {vinamp/2}
+ {tfirst+tlevel} {vinamp/2} {tfirst+tlevel+1n} {-vinamp/2}
+ {tfirst+2*tlevel} {-vinamp/2} {tfirst+2*tlevel+1n} {vinamp/2}
+ {tfirst+3*tlevel} {vinamp/2} {tfirst+3*tlevel+1n} 0)
rdrive drive out 500
.ends plate

.control
set num_threads=1
save v(top) v(bm4) v(bm3) v(bm2) v(bm1) v(bm0) v(be) v(bl4) v(bl3) v(bl2) v(bl1) v(bl0)
tran 1n $&tstop

let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "weights: transient stopped at $&tend s"
  quit 1
end

* response of top per volt of plate step in each slot, from the three settled levels
* slot 0 is the vin step, read on bm4, which moves with every msb-side plate there
let gain = vector(12)
let k = 0
foreach plate bm4 bm0 bm1 bm2 bm3 bm4 be bl4 bl3 bl2 bl1 bl0
  let t1 = tfirst + k*tslot + tlevel - 5n
  let t2 = t1 + tlevel
  let t3 = t2 + tlevel
  let top1 = 0
  let top2 = 0
  let top3 = 0
  let plate1 = 0
  let plate2 = 0
  let plate3 = 0
  meas tran top1 find v(top) at=$&t1
  meas tran top2 find v(top) at=$&t2
  meas tran top3 find v(top) at=$&t3
  meas tran plate1 find v($plate) at=$&t1
  meas tran plate2 find v($plate) at=$&t2
  meas tran plate3 find v($plate) at=$&t3
  let pstep = (plate1 + plate3)/2 - plate2
  if pstep < 1m
    echo "weights: no step on $plate in slot $&k"
    quit 1
  end
  let gain[k] = ((top1 + top3)/2 - top2)/pstep
  let k = k + 1
end

* weights in lsb of a 1024-lsb full scale, the vin step being 1024
let alpha = gain[0]
if alpha < 0.3
  echo "weights: top-plate response to the vin step too small ($&alpha)"
  quit 1
end
echo "alpha = $&alpha"
let weight = 1024*gain/alpha
let k = 1
foreach plate bm0 bm1 bm2 bm3 bm4 be bl4 bl3 bl2 bl1 bl0
  let w = weight[k]
  echo weight_{$plate}_lsb = $&w
  let k = k + 1
end

* major carries, bit b turning on as every lower bit turns off
* dnl is the code width there less one lsb of the vin full scale
* bits from the lsb: bl0 bl1 bl2 bl3 bl4 bm0 bm1 bm2 bm3 bm4
compose order values 11 10 9 8 7 1 2 3 4 5
let bits = vector(10)
let b = 0
repeat 10
  let bits[b] = weight[order[b]]
  let b = b + 1
end
let worst = 0
let worstbit = -1
let lower = bits[0]
let b = 1
repeat 9
  let dnl = bits[b] - lower - 1
  echo "carry into bit $&b: dnl $&dnl lsb"
  if abs(dnl) > abs(worst)
    let worst = dnl
    let worstbit = b
  end
  let lower = lower + bits[b]
  let b = b + 1
end
let worstabs = abs(worst)
echo "worst carry into bit $&worstbit"
echo "carry_dnl_lsb = $&worst"
echo "carry_dnl_abs_lsb = $&worstabs"
.endc
.end
