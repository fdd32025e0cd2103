.subckt sar_latch inp inn clk q qb VDD VSS

* every device in this cell has a length of 0.3 um or more, because 0.15 um devices leak about 1 uA in total at ff_hot with clk held low

* clock inverter
xcn clkb clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives tail and reset gates
xcp clkb clk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nmos

* strongarm, pmos input for the low common mode of the preamp
xtail tail clkb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ regeneration current, hvt and long against leakage
xin1 d1 inp tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 5 um2, offset under 5 mv
xin2 d2 inn tail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 5 um2, offset under 5 mv
xcp1 o1 o2 d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
xcp2 o2 o1 d2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
xcn1 o1 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ regeneration
xcn2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ regeneration

* reset to vss
xr1 o1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage
xr2 o2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage
xr3 d1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage
xr4 d2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage

* skewed inverters, equal loads on o1 and o2
* the high trip point keeps the common-mode rise of o1 and o2 early in evaluation from reaching the latch
xi1p a1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong pull-up, high trip point
xi1n a1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage
xi2p a2 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong pull-up, high trip point
xi2n a2 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow, long against leakage

* nand sr latch, a2 low sets q
xs1n s1 qni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xs2n qi a2 s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xs1p qi qni VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to nmos pair
xs2p qi a2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to nmos pair
xs3n s2 qi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xs4n qni a1 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair
xs3p qni qi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to nmos pair
xs4p qni a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to nmos pair

* output buffers, one on each side so q and qb load the latch equally
xbqn q qni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives bridge and wire
xbqp q qni VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x nmos
xbbn qb qi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the q buffer
xbbp qb qi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of the q buffer

.ends sar_latch
