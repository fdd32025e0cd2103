bias start-up from a slow supply ramp

* gear avoids trapezoidal ringing in the sense source current
.option method=gear

* one cell runs twice, ramped and then pre-started, so both runs share one mismatch draw
.param rampfrom=0
vsup vdd1 0 pwl(0 {rampfrom * vdd} 1m {vdd})
vpd pdin 0 0
rpd pdin pd 50
x1 pd vbp vdd1 0 sar_bias
.nodeset v(vbp)={vdd - 1.2} v(x1.vbn)=0.6

* preamp tail gates
xta tail vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xtb tail vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xtc tail vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xtd tail vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xte tail vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
vtail tail 0 {vcm}

* mirror load that reads the current
xm sense vbp vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
vsense sense 0 {vcm}

.control
set num_threads=1

* ramp from 0 V, sampled at the first point past 1.03 ms
tran 1u 1.04m
let late = time ge 1.03m
let count = length(time) * mean(late)
if count < 0.5
  echo error: ramped run stopped before 1.03 ms
  quit 1
end
let index = floor(length(time) - count + 0.5)
let iramp = i(vsense)[index]
set iramp = "$&iramp"

* supply up from t = 0, operating point steered by the nodesets
alterparam rampfrom=1
reset
tran 1u 1.04m
let late = time ge 1.03m
let count = length(time) * mean(late)
if count < 0.5
  echo error: reference run stopped before 1.03 ms
  quit 1
end
let index = floor(length(time) - count + 0.5)
let iref = i(vsense)[index]

* a reference under 1 ua sits in its zero-current state
if iref < 1u
  echo error: reference run did not reach its operating point
  quit 1
end
let ratio = $iramp / iref
echo ibias_ratio = $&ratio
.endc
.end
