* sampling gates, top-plate and x resets
.subckt sar_sample VIN VCM bm4 bm3 bm2 bm1 bm0 be top x smp smp_b rst VDD VSS

* transmission gates, width by plate weight
* lvt on both sides so the gate conducts near 0.9 V at ss_cold with body effect
xn4 VIN smp bm4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ 16 units, tau under 10 ns
xp4 VIN smp_b bm4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ lvt pmos needs l of 0.35, so wider
xn3 VIN smp bm3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 8 units, half of bm4
xp3 VIN smp_b bm3 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ half of bm4
xn2 VIN smp bm2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 4 units
xp2 VIN smp_b bm2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ 4 units
xn1 VIN smp bm1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 2 units
xp1 VIN smp_b bm1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 as=0.362 ad=0.362 ps=3.08 pd=3.08  $ 2 units
xn0 VIN smp bm0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ smallest lvt width
xp0 VIN smp_b bm0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 as=0.183 ad=0.183 ps=1.84 pd=1.84  $ 1 unit, 1/16 of bm4
xne VIN smp be VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ extra unit, as bm0
xpe VIN smp_b be VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 as=0.183 ad=0.183 ps=1.84 pd=1.84  $ extra unit, as bm0

* top plate to VCM
* standard vt keeps the off leakage low at ff_hot, the top floats for 1.5 us
xnt top rst VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 6 pF top settles in the 385 ns track at ss_cold

* lsb node to VCM
* x is reset to VCM rather than VSS, so it can dip by about 0.15 V at the start of a
* conversion and follow the bridge through the MSB trials without reaching VSS
xnx x rst VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 4.3 pF to VCM with 0.2 V of overdrive at ss_cold

* reset injection dummies
* source and drain both on the node, gate on the complement of rst, so each takes back the
* channel and overlap charge that its switch leaves as it opens. Half of the switch width
* leaves 10 to 20 uV on the top plate; 2.04 um is the zero of the injection step at tt and
* ff_hot and leaves at most 6 uV at every corner and crossing
xirn rst_b rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, 5 fF of dummy gate
xirp rst_b rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ 2x nmos
xdt top rst_b top VSS sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 as=0.592 ad=0.592 ps=4.66 pd=4.66  $ about half of xnt, sized by the step
xdx x rst_b x VSS sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 as=0.296 ad=0.296 ps=2.62 pd=2.62  $ about half of xnx, sized by the step

.ends sar_sample
