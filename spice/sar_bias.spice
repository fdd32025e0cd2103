.subckt sar_bias pd vbp VDD VSS

* power-down inverter
xpdp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpdn pdb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* pmos mirror
* wide unit, so that vbp and the preamplifier tail keep 100 mV above saturation at 1.62 V and -40 C
xp1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ matches preamp tail unit
xp2 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 1:1 with xp1

* nmos pair, 4:1 with source resistor
xn1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sets gm, long for matching
xn2 vbp vbn ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 4x xn1
xr1 ns VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ sets 5 ua at tt

* power-down clamps
xpu vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls vbp to vdd
xpn vbn pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls vbn to vss

* start-up
* xsi pulls vbp to VSS rather than to vbn, because a vbp-to-vbn injector holds both gates
* at one voltage and locks the core at a fraction of its current at ss_cold
xsp kick pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up, off in power-down
xsn kick vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ replica of xn1, outpulls xsp once core runs
xsc kick pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds kick low in power-down
xsi vbp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls vbp down to start the core
.ends sar_bias
