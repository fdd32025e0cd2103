.subckt sar_preamp inp inn outp outn vbp pd VDD VSS

* tail, 5 x bias unit
xt1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ same unit as the bias diode
xt2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ same unit as the bias diode
xt3 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ same unit as the bias diode
xt4 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ same unit as the bias diode
xt5 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ same unit as the bias diode

* input pair
* bulk tied to VDD on purpose: the body effect keeps the tail high enough at ff_hot for the outputs to stay in saturation
xp1 n1 inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2.5 nf=10 as=17.4 ad=17.4 ps=122.9 pd=122.9 $ 300 um2 for offset, l for ro
xp2 n2 inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2.5 nf=10 as=17.4 ad=17.4 ps=122.9 pd=122.9 $ 300 um2 for offset, l for ro

* cascodes
* they keep the pair's drain and its gate-edge coupling off the outputs
xc1 outn cg n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ small drain on the output
xc2 outp cg n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ small drain on the output

* cascode gate bias
* a quarter bias unit into eight load segments puts cg 0.12 V above VSS at ss_cold, 0.15 V at tt and
* 0.20 V at ff_hot, so that the cascodes keep their drain-source voltage at 125 C, where their threshold
* falls while the output common mode rises; with the gates on VSS the drawn preamplifier took 5.6 ns
* at ff, 1.98 V, 125 C with high poly resistance
xlift cg vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ quarter of a bias unit, as xref, off with pd
xg1 cg g1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment, about 15 kOhm
xg2 g1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg3 g2 g3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg4 g3 g4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg5 g4 g5 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg6 g5 g6 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg7 g6 g7 VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment
xg8 g7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ the load segment

* loads
* each load is drawn as four series segments interleaved with the other load's; every segment has
* its own contact heads (about 0.7 kOhm), so 4 x 15.75 um give the resistance of one 66 um piece
xr1a outn r1a VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ gain over 10, narrow for low cap, quarter of the load
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load
xr1d r1c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load
xr2a outp r2a VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ gain over 10, narrow for low cap, quarter of the load
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load
xr2c r2b r2c VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load
xr2d r2c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.75 $ quarter of the load

* overdrive clamp
* the clamp limits the differential swing in overdrive, so the loaded input device stays near saturation and the tail node is not left charged high after the overdrive
xcl1 outp outp outn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, off for small residues
xcl2 outn outn outp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, off for small residues

* partial current sinks
* the six sinks a side take 60 % of the branch current out of the loads, which lowers the output common mode
* for the same load resistance and leaves the cascodes their headroom; they track vbp
xref nb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ quarter of a bias unit, l=4 so that nb settles quickly after pd
xnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit, long for low noise
xs1a outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs1b outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs1c outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs1d outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs1e outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs1f outn nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2a outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2b outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2c outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2d outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2e outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xs2f outp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit

* power-down
* vbp is pulled to VDD here as well as in the bias block, so the tail is off even with vbp left floating
xpdn pdb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpdp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xoff vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls vbp to vdd
xnoff nb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds sinks off

.ends sar_preamp
