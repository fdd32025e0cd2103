* bottom-plate drivers, VREF or VSS on each plate
.subckt sar_driver d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en VREF VDD VSS bm4 bm3 bm2 bm1 bm0 be bl4 bl3 bl2 bl1 bl0

* msb-side enable, slow to turn on and fast to turn off
* en_d turns the pull-ups on two gates after en rises, so the drivers start after the sampling gates
* open, and en_l turns the pull-downs on a gate later, so the pull-up of bm4 never conducts later
* than they do. en itself and en_b turn them off, ahead of d, which reaches each gate two gates
* late (sar_driver_gate), because d and en fall at the same edge at every launch and with PD.
xnen0 en_b en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ six nor inputs and one inverter
xpen0 en_b en VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94  $ 2x nmos, turns the pull-downs off one gate after en falls
xnen1 en_d en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ six nand inputs and one inverter
xpen1 en_d en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.25 as=0.812 ad=0.812 ps=6.18 pd=6.18  $ off with PD, long because a short pfet leaks far more at ff_hot
xnen2 en_l en_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, so the pull-downs turn on after the bm4 pull-up at ff_hot
xpen2 en_l en_d VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94  $ 2x nmos

* soft start of the first trial
* bm3..be fall through poly resistors (about 13 ns at tt) until late rises about 40 ns after the
* enable and bypasses them for the rest of the conversion. Falling at full speed, these plates
* dragged bm4 down through the top plate, and the top plate went below VSS.
xrd en_l soft VSS sky130_fd_pr__res_high_po w=0.35 l=116 $ 116 kohm at tt
xcd VSS soft VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=8 as=2.03 ad=2.03 ps=14.58 pd=14.58  $ about 0.5 pf in inversion
xnlt late soft VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xplt late soft VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 as=0.406 ad=0.406 ps=3.38 pd=3.38  $ off with PD: l of 0.18 leaks 1/20 of l 0.15 at ff_hot, while l of 0.25 raised late 13 ns late at ss_cold

* msb-side plates, both devices off while en is low
xm4 d10 en en_b en_d en_l pg4 ng4 VDD VSS sar_driver_gate_wide
xm3 d9 en en_b en_d en_l pg3 ng3 VDD VSS sar_driver_gate_wide
xm2 d8 en en_b en_d en_l pg2 ng2 VDD VSS sar_driver_gate
xm1 d7 en en_b en_d en_l pg1 ng1 VDD VSS sar_driver_gate
xm0 d6 en en_b en_d en_l pg0 ng0 VDD VSS sar_driver_gate
xme d5 en en_b en_d en_l pge nge VDD VSS sar_driver_gate

* bm4 must hold VREF, with only VREF of gate drive, while 16 units fall, hence lvt and 40 um
xpo4 bm4 pg4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16  $ lvt needs l of 0.35
xno4 bm4 ng4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ full VDD gate drive, bm3 holds against it

* every later plate rises as the next larger one falls after a 0 and must hold in the same way
* a plain pfet with only VREF of gate drive left bm0 at 0.75 V 60 ns after its trial at sf, 1.62 V,
* -40 C, so every msb-side pull-up is lvt
xpo3 bm3 pg3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58  $ half of bm4
xno3 bm3s ng3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as bm4, holds against the top plate's recovery after the first trial
xrn3 bm3 bm3s VSS sky130_fd_pr__res_high_po w=0.35 l=11.7 $ 12.6 kohm at tt
xnb3 bm3 late bm3s VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ twice the pull-down
xpo2 bm2 pg2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ halved with the weight
xno2 bm2s ng2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ halved with the weight
xrn2 bm2 bm2s VSS sky130_fd_pr__res_high_po w=0.35 l=24.1 $ 24.9 kohm at tt
xnb2 bm2 late bm2s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ twice the pull-down
xpo1 bm1 pg1 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ halved with the weight
xno1 bm1s ng1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ halved with the weight
xrn1 bm1 bm1s VSS sky130_fd_pr__res_high_po w=0.35 l=50.2 $ 50.9 kohm at tt
xnb1 bm1 late bm1s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ twice the pull-down
xpo0 bm0 pg0 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ halved with the weight
xno0 bm0s ng0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xrn0 bm0 bm0s VSS sky130_fd_pr__res_high_po w=0.35 l=104.6 $ 105 kohm at tt
xnb0 bm0 late bm0s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ twice the pull-down
xpoe be pge VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58  $ as bm0
xnoe bes nge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ as bm0
xrne be bes VSS sky130_fd_pr__res_high_po w=0.35 l=104.6 $ as bm0
xnbe be late bes VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as bm0

* lsb-side plates, always driven
xl4 d4 bl4 VREF VDD VSS sar_driver_lsb16
xl3 d3 bl3 VREF VDD VSS sar_driver_lsb8
xl2 d2 bl2 VREF VDD VSS sar_driver_lsb4
xl1 d1 bl1 VREF VDD VSS sar_driver_lsb2
xl0 d0 bl0 VREF VDD VSS sar_driver_lsb1

.ends sar_driver

* gate signals of one msb-side driver: pg = nand(d_s, en, en_d), ng = nor(d_s, en_b, en_l)
* With PD, en_b and en_l are high and d_s is low, so the two pfets of ng that are off sit in series.
.subckt sar_driver_gate d en en_b en_d en_l pg ng VDD VSS
xpi1 d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long, so a falling d reaches ng after en_b
xni1 d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xpi2 d_s d_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long, so a rising d reaches pg after en, and off with PD
xni2 d_s d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xpa pg d_s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, loads are a few fF
xpb pg en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xpc pg en_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xna pg en_d n1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86  $ stack of three, 1.5x minimum
xnb n1 en n2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86  $ stack of three, 1.5x minimum
xnc n2 d_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86  $ stack of three, 1.5x minimum
xpd n3 d_s VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ stack of three, 1.5x the pair it replaces
xpe n4 en_b n3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ stack of three, off with PD, l of 0.18 leaks a quarter as much
xpf ng en_l n4 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ as xpe, and slows the pull-downs' turn-on
xnd ng d_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xne ng en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xnf ng en_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
.ends sar_driver_gate

* gate signals of bm4 and bm3, nand widened for their lvt pull-ups (up to 0.14 pf)
.subckt sar_driver_gate_wide d en en_b en_d en_l pg ng VDD VSS
xpi1 d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ as sar_driver_gate
xni1 d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xpi2 d_s d_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ as sar_driver_gate
xni2 d_s d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xpa pg d_s VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ turns the lvt pull-up off, up to 0.14 pf of gate
xpb pg en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as xpa
xpc pg en_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as xpa
xna pg en_d n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ stack of three, turns the pull-up on, 1.5x the pair it replaces
xnb n1 en n2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ as xna
xnc n2 d_s VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ as xna
xpd n3 d_s VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ as sar_driver_gate
xpe n4 en_b n3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ as sar_driver_gate
xpf ng en_l n4 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.365 ad=0.365 ps=3.1 pd=3.1  $ as sar_driver_gate
xnd ng d_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xne ng en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xnf ng en_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
.ends sar_driver_gate_wide

* lsb-side driver: d inverted at VDD, then an inverter from VREF
* after a 0 in bit k the plate of bit k-1 rises while the plate of bit k falls with full VDD of
* gate drive. Every plate that can rise against a falling one has an lvt pull-up that outruns it,
* because with plain pfets the rising plate and x were dragged below VSS.
.subckt sar_driver_lsb16 d plate VREF VDD VSS
xpi d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ predriver, as bl2 with the same pull-up
xni d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ predriver, turns the pull-up on
xpo plate d_b VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ lvt, a plain pfet has about 0.2 V of overdrive from VREF when slow and cold
xno plate d_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as bm4, full VDD gate drive
.ends sar_driver_lsb16

.subckt sar_driver_lsb8 d plate VREF VDD VSS
xpi d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ predriver, 60 ff of lvt gate
xni d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ predriver, turns the pull-up on
xpo plate d_b VREF VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58  $ holds against bl4, as bm3 against bm4
xno plate d_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ halved with the weight
.ends sar_driver_lsb8

.subckt sar_driver_lsb4 d plate VREF VDD VSS
xpi d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ predriver, halved
xni d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ predriver, halved
xpo plate d_b VREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ halved with the weight, lvt needs l of 0.35
xno plate d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ halved with the weight
.ends sar_driver_lsb4

.subckt sar_driver_lsb2 d plate VREF VDD VSS
xpi d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ predriver
xni d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ predriver
xpo plate d_b VREF VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ halved with the weight
xno plate d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
.ends sar_driver_lsb2

.subckt sar_driver_lsb1 d plate VREF VDD VSS
xpi d_b d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ predriver
xni d_b d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ predriver
xpo plate d_b VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ bl1 falls through a minimum nmos, relatively strong for 2 units
xno plate d_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
.ends sar_driver_lsb1
