sar_adc drivers: bottom-plate settling 60 ns after each trial
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk={1/6.5e6}
.param half={tclk/2}
.param t0=1u
.param c1={t0+26*half}
.param c2={t0+52*half}
.param dl=0.3n
.param te=0.1n
.param tsettle=60n
.csparam tclk={tclk}
.csparam half={half}
.csparam t0={t0}
.csparam dl={dl}
.csparam tsettle={tsettle}
.csparam vhalf={vdd/2}
.csparam vtarget={vref}
.csparam tstop={t0+53*half}

* supplies, references and input through their source impedances
* vin is 0 V for the first conversion and VREF for the second, moved after the first sampling instant
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 200
vcm vcm_src 0 {vcm}
rcm vcm_src VCM 1k
vin vin_src 0 pwl(0 0 {t0+600n} 0 {t0+601n} {vref})
rin vin_src VIN 1k

* control lines as the sequencer drives them
* rising clock edges at t0 + 2k half, each line moves dl after its edge
* conversion 1 (t0) decides every bit 0, conversion 2 (c1) every bit 1, conversion 3 (c2) only samples
vpd pd_l 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vsmp smp_l 0 pwl(0 0
+ {t0+dl} 0 {t0+dl+te} {vdd} {t0+6*half+dl} {vdd} {t0+6*half+dl+te} 0
+ {c1+dl} 0 {c1+dl+te} {vdd} {c1+6*half+dl} {vdd} {c1+6*half+dl+te} 0
+ {c2+dl} 0 {c2+dl+te} {vdd})
vrst rst_l 0 pwl(0 {vdd}
+ {t0+5*half+dl} {vdd} {t0+5*half+dl+te} 0
+ {c1+dl} 0 {c1+dl+te} {vdd} {c1+5*half+dl} {vdd} {c1+5*half+dl+te} 0
+ {c2+dl} 0 {c2+dl+te} {vdd})
ven en_l 0 pwl(0 {vdd}
+ {t0+dl} {vdd} {t0+dl+te} 0 {t0+6*half+dl} 0 {t0+6*half+dl+te} {vdd}
+ {c1+dl} {vdd} {c1+dl+te} 0 {c1+6*half+dl} 0 {c1+6*half+dl+te} {vdd}
+ {c2+dl} {vdd} {c2+dl+te} 0)

* latch clock while clk is low, half cycles 7 to 25 of each conversion
vlclk1 lclk_l lclk_mid pulse(0 {vdd} {t0+7*half+dl} {te} {te} {half-te} {tclk} 10)
vlclk2 lclk_mid 0 pulse(0 {vdd} {c1+7*half+dl} {te} {te} {half-te} {tclk} 10)

* trial code, one plate a clock: up for one clock in conversion 1, up to the end in conversion 2
* d10 is loaded with the msb trial code at each launch, behind en, and only en rises at half cycle 6
vd10 d10_l 0 pwl(0 0 {t0+dl} 0 {t0+dl+te} {vdd} {t0+8*half+dl} {vdd} {t0+8*half+dl+te} 0
+ {c1+dl} 0 {c1+dl+te} {vdd})
vd9 d9_l 0 pwl(0 0 {t0+8*half+dl} 0 {t0+8*half+dl+te} {vdd} {t0+10*half+dl} {vdd} {t0+10*half+dl+te} 0
+ {c1+8*half+dl} 0 {c1+8*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd8 d8_l 0 pwl(0 0 {t0+10*half+dl} 0 {t0+10*half+dl+te} {vdd} {t0+12*half+dl} {vdd} {t0+12*half+dl+te} 0
+ {c1+10*half+dl} 0 {c1+10*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd7 d7_l 0 pwl(0 0 {t0+12*half+dl} 0 {t0+12*half+dl+te} {vdd} {t0+14*half+dl} {vdd} {t0+14*half+dl+te} 0
+ {c1+12*half+dl} 0 {c1+12*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd6 d6_l 0 pwl(0 0 {t0+14*half+dl} 0 {t0+14*half+dl+te} {vdd} {t0+16*half+dl} {vdd} {t0+16*half+dl+te} 0
+ {c1+14*half+dl} 0 {c1+14*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd4 d4_l 0 pwl(0 0 {t0+16*half+dl} 0 {t0+16*half+dl+te} {vdd} {t0+18*half+dl} {vdd} {t0+18*half+dl+te} 0
+ {c1+16*half+dl} 0 {c1+16*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd3 d3_l 0 pwl(0 0 {t0+18*half+dl} 0 {t0+18*half+dl+te} {vdd} {t0+20*half+dl} {vdd} {t0+20*half+dl+te} 0
+ {c1+18*half+dl} 0 {c1+18*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd2 d2_l 0 pwl(0 0 {t0+20*half+dl} 0 {t0+20*half+dl+te} {vdd} {t0+22*half+dl} {vdd} {t0+22*half+dl+te} 0
+ {c1+20*half+dl} 0 {c1+20*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd1 d1_l 0 pwl(0 0 {t0+22*half+dl} 0 {t0+22*half+dl+te} {vdd} {t0+24*half+dl} {vdd} {t0+24*half+dl+te} 0
+ {c1+22*half+dl} 0 {c1+22*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)
vd0 d0_l 0 pwl(0 0 {t0+24*half+dl} 0 {t0+24*half+dl+te} {vdd} {c1+dl} {vdd} {c1+dl+te} 0
+ {c1+24*half+dl} 0 {c1+24*half+dl+te} {vdd} {c2+dl} {vdd} {c2+dl+te} 0)

* the logic never sets d5, so the extra unit is raised for one clock while idle,
* with the top plate held by its reset, which loads that plate more than a trial
vd5 d5_l 0 pwl(0 0 {t0-6*half+dl} 0 {t0-6*half+dl+te} {vdd} {t0-4*half+dl} {vdd} {t0-4*half+dl+te} 0)

* kit buffers as in the top level
xbpd pd_l 0 0 VDD VDD pd sky130_fd_sc_hd__buf_2
xbsmp smp_l 0 0 VDD VDD smp sky130_fd_sc_hd__buf_2
xismp smp 0 0 VDD VDD smp_b sky130_fd_sc_hd__inv_2
xbrst rst_l 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2
xben en_l 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
xblclk lclk_l 0 0 VDD VDD latch_clk sky130_fd_sc_hd__buf_2
xbd10 d10_l 0 0 VDD VDD d10 sky130_fd_sc_hd__buf_2
xbd9 d9_l 0 0 VDD VDD d9 sky130_fd_sc_hd__buf_2
xbd8 d8_l 0 0 VDD VDD d8 sky130_fd_sc_hd__buf_2
xbd7 d7_l 0 0 VDD VDD d7 sky130_fd_sc_hd__buf_2
xbd6 d6_l 0 0 VDD VDD d6 sky130_fd_sc_hd__buf_2
xbd5 d5_l 0 0 VDD VDD d5 sky130_fd_sc_hd__buf_2
xbd4 d4_l 0 0 VDD VDD d4 sky130_fd_sc_hd__buf_2
xbd3 d3_l 0 0 VDD VDD d3 sky130_fd_sc_hd__buf_2
xbd2 d2_l 0 0 VDD VDD d2 sky130_fd_sc_hd__buf_2
xbd1 d1_l 0 0 VDD VDD d1 sky130_fd_sc_hd__buf_2
xbd0 d0_l 0 0 VDD VDD d0 sky130_fd_sc_hd__buf_2

* analog blocks, wired as in spice/sar_adc.spice
xsample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD 0 sar_sample
xcdac top x bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 0 sar_cdac
xdriver d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en VREF VDD 0 bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 sar_driver
xpreamp VCM top outp outn vbp pd VDD 0 sar_preamp
xlatch outp outn latch_clk comp comp_b VDD 0 sar_latch
xbias pd vbp VDD 0 sar_bias

* wire loads between blocks, as in spice/sar_adc.spice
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
cw_lclk latch_clk 0 10f
cw_d10 d10 0 5f
cw_d9 d9 0 5f
cw_d8 d8 0 5f
cw_d7 d7 0 5f
cw_d6 d6 0 5f
cw_d5 d5 0 5f
cw_d4 d4 0 5f
cw_d3 d3 0 5f
cw_d2 d2 0 5f
cw_d1 d1 0 5f
cw_d0 d0 0 5f
cw_pd pd 0 10f

.control
set num_threads=1
save v(bm4) v(bm3) v(bm2) v(bm1) v(bm0) v(be) v(bl4) v(bl3) v(bl2) v(bl1) v(bl0) v(top)
save v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n $&tstop

set plates = ( bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0 )
set lines = ( d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 )
compose weights values 512 256 128 64 32 32 16 8 4 2 1

* edges in half cycles from t0, each a rising clock edge that moves the plate, 999 for none
* the msb-side plates fall at 6 and 32 in the first trial, from 0 V and from VREF
* the lsb-side plates fall at 26 and 52, where the code is cleared for sampling
compose rise_bm4 values 6 32 999
compose fall_bm4 values 8 999 999
compose rise_bm3 values 8 34 999
compose fall_bm3 values 6 10 32
compose rise_bm2 values 10 36 999
compose fall_bm2 values 6 12 32
compose rise_bm1 values 12 38 999
compose fall_bm1 values 6 14 32
compose rise_bm0 values 14 40 999
compose fall_bm0 values 6 16 32
compose rise_be values -6 999 999
compose fall_be values -4 6 32
compose rise_bl4 values 16 42 999
compose fall_bl4 values 18 52 999
compose rise_bl3 values 18 44 999
compose fall_bl3 values 20 52 999
compose rise_bl2 values 20 46 999
compose fall_bl2 values 22 52 999
compose rise_bl1 values 22 48 999
compose fall_bl1 values 24 52 999
compose rise_bl0 values 24 50 999
compose fall_bl0 values 26 52 999

* error at the top plate in lsb, against the rail that the plate is driven to
let settle_max = 1e3
let worst = -1
let worst_bit = -1
let worst_rising = -1
let worst_time = -1
let missing = 0
let k = 0
foreach p $plates
  let k = k + 1
  set line = $lines[$&k]
  let weight = weights[k-1]
  let rising = 2
  foreach edge rise fall
    let halves = {$edge}_$p
    let count = 0
    let rising = rising - 1
    let target = rising*vtarget
    let plate_worst = -1
    let found = 0
    let j = 0
    repeat 3
      let tedge = t0 + halves[j]*half
      let tmeasure = tedge + tsettle
      let listed = halves[j] lt 999
      let j = j + 1
      if listed = 1
        let count = count + 1
        let plate_v = 1e3
        let line_v = -1e3
        meas tran plate_v find v($p) at=$&tmeasure
        meas tran line_v find v($line) at=$&tmeasure

        * the trial must have reached the driver's input by then
        let applied = 0
        if (rising = 1) and (line_v > vhalf) and (line_v < 1e2)
          let applied = 1
        end
        if (rising = 0) and (line_v < vhalf) and (line_v > -1e2)
          let applied = 1
        end
        if (plate_v < 1e2) and (applied = 1)
          let found = found + 1
          let error = weight*abs(target - plate_v)/vtarget
          if error > plate_worst
            let plate_worst = error
          end
          if error > worst
            let worst = error
            let worst_bit = 11 - k
            let worst_rising = rising
            let worst_time = 1e6*tedge
            set worst_name = "$p $edge"
          end
        else
          echo "drivers: $p $edge edge at $&tedge s not measured or not applied"
        end
      end
    end
    if found = count
      echo "settle_{$p}_{$edge}_lsb = $&plate_worst"
    else
      let missing = missing + 1
    end
  end
end

if missing = 0
  let settle_max = worst
  echo "worst settling: $worst_name, edge at $&worst_time us"
  echo "settle_max_lsb = $&settle_max"
  echo "settle_max_bit = $&worst_bit"
  echo "settle_max_rising = $&worst_rising"
  echo "settle_max_edge_us = $&worst_time"
else
  echo "drivers: $&missing plate edges not measured, no worst reported"
end

* plates that hold their level through a trial, disturbed through the top plate or x
* the msb-side plates are left out of the first trial, where every one of them moves
let hold_max = 1e3
let hold_worst = -1
let hold_found = 0
let hold_listed = 0
let n = 0
repeat 20
  let halfcycle = 6 + 2*(n - 10*floor(n/10)) + 26*floor(n/10)
  let first = (halfcycle eq 6) or (halfcycle eq 32)
  let n = n + 1
  let tedge = t0 + halfcycle*half
  let tmeasure = tedge + tsettle
  let k = 0
  foreach p $plates
    let k = k + 1
    set line = $lines[$&k]
    let before = -1e3
    let after = -1e3
    meas tran before find v($line) at=$&tedge
    meas tran after find v($line) at=$&tmeasure
    let held = (before gt -1e2) and (after gt -1e2) and ((before gt vhalf) eq (after gt vhalf))
    let held = held and ((k gt 6) or (first eq 0))
    if held
      let hold_listed = hold_listed + 1
      let plate_v = 1e3
      meas tran plate_v find v($p) at=$&tmeasure
      if plate_v < 1e2
        let hold_found = hold_found + 1
        let target = vtarget*(after gt vhalf)
        let error = weights[k-1]*abs(target - plate_v)/vtarget
        if error > hold_worst
          let hold_worst = error
          let hold_time = 1e6*tedge
          set hold_name = $p
        end
      end
    end
  end
end
if (hold_found = hold_listed) and (hold_listed = 181)
  let hold_max = hold_worst
  echo "worst held plate: $hold_name, edge at $&hold_time us"
  echo "hold_max_lsb = $&hold_max"
else
  echo "drivers: $&hold_found of $&hold_listed held plates measured, no worst reported"
end

* least plate and top plate from the first trial on
* a rising or held plate that loses to a falling one shows below VSS
let tfrom = t0 + 6*half
let plate_low = 1e3
let lowest = 1e3
let measured = 0
foreach p $plates
  let lowest = 1e3
  meas tran lowest min v($p) from=$&tfrom to=$&tstop
  if lowest < 1e2
    let measured = measured + 1
    if lowest < plate_low
      let plate_low = lowest
    end
  end
end
if measured = 11
  echo "plate_min_v = $&plate_low"
else
  echo "drivers: least plate voltage found on only $&measured of 11 plates"
end
let top_low = 1e3
meas tran top_low min v(top) from=$&tfrom to=$&tstop
if top_low < 1e2
  echo "top_min_v = $&top_low"
else
  echo "drivers: least top plate not measured"
end
.endc
.end
