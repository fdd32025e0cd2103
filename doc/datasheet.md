# sar_adc datasheet

sar_adc is a 10-bit, 500 kS/s successive-approximation ADC hard macro in SKY130 for the housekeeping monitor of a power-management chip. It converts a single-ended input from 0 V to VREF (1.2 V) with one 1.62 to 1.98 V supply over -40 to 125 C. With its power-down pin high it draws under 1 uA between bursts at the sign-off corners, and more with slow transistors at high supply and 125 C, nearly all of it in the two hold delay cells of the control logic. The input is sampled on the bottom plates of a split binary-weighted MIM array, and a PMOS-input preamplifier with poly loads and a regenerative latch make one decision a clock cycle. A 6.5 MHz clock gives one conversion in 13 cycles.

## Block diagram

```
   VIN --[sar_sample]--+--[sar_cdac]--- top ---[sar_preamp]--[sar_latch]--+
         TG on the     |  MSB 16..1 + extra   lvt PMOS pair   regenerative,
         MSB side      |  bridge, LSB 16..1   poly loads      SR output   |
                       +--[sar_driver]-- 11 bottom plates, VREF or VSS    |
                                ^                                         v
   CLK START PD --> [sar_ctrl] sequencer, reset synchroniser <------- comp
                                |
                                +--> DOUT[9:0], DONE
   PD --> [sar_bias] constant gm with start-up --> preamplifier tail
```

| Block | Contents |
|---|---|
| sar_sample | lvt transmission gate from VIN to each MSB-side bottom plate, NMOS resets of the top plate and of node x to VCM, each with a half-size dummy on the complement of its gate |
| sar_cdac | MSB sub-array of 16, 8, 4, 2, 1 and one extra unit, LSB sub-array of 16, 8, 4, 2, 1 units, bridge capacitor, ring of dummy units; units are 8 x 8 um cap_mim_m3_1 |
| sar_driver | one inverter from VREF to VSS on each of the 11 bottom plates, lvt pull-ups sized by weight |
| sar_preamp | lvt PMOS differential pair with res_high_po loads, tail mirrored from sar_bias |
| sar_latch | clocked regenerative latch with an SR latch on its outputs |
| sar_bias | constant-gm bias with start-up circuit, off with PD |
| sar_ctrl | synchronous SAR sequencer, result register and reset synchroniser in sky130_fd_sc_hd |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VIN | analog in | 0 V to VREF, single-ended |
| VREF | analog in | 1.2 V, supplies the bottom-plate drivers |
| VCM | analog in | 0.6 V, top-plate reset level and comparator reference |
| CLK | in | 6.5 MHz, 13 cycles a conversion |
| START | in | sampled on the rising CLK edge, held high for back-to-back conversions |
| PD | in | power-down, active high |
| DOUT[9:0] | out | result, straight binary |
| DONE | out | one CLK cycle high at the end of each conversion |

## Operation

A conversion begins at the rising CLK edge at which START is seen high, and takes 13 cycles. The top plate is held at VCM and the MSB-side bottom plates track VIN for the first five half cycles. The top-plate reset opens at the falling edge of the third cycle, which sets the sampling instant, and the MSB trial is applied half a cycle later. From then on the latch decides at every falling CLK edge and the logic sets the next bit at every rising edge, five bits on the MSB sub-array and five on the LSB sub-array. The result is loaded into DOUT at the 13th rising edge, and DONE is high for that cycle. If START is still high at that edge, the next conversion begins at once, so START held high gives 500 kS/s at 6.5 MHz. If START is low, the MSB-side plates keep the code until the next conversion, the LSB-side plates return to VSS, and both resets close, so the top plate settles at VCM with its plates still. The held code moves to VIN only when the next sampling begins.

The ideal transfer function is code = floor(1024 VIN / VREF), so the first transition lies at 1 LSB (1.17 mV) and the last at 1023 LSB.

### Timing

Half cycle 0 is the rising CLK edge at which START is seen high. CLK period T is 153.8 ns at 6.5 MHz.

| Half cycle | Time | Event |
|---|---|---|
| 0 | 0 | MSB-side drivers off with the MSB trial code loaded behind them, sampling gates and both resets close, LSB bits cleared |
| 5 | 2.5 T | top and x resets open (sampling instant) |
| 6 | 3 T | sampling gates open, MSB-side drivers on, which applies the MSB trial |
| 7, 9, ... 25 | 3.5 T to 12.5 T | latch decisions, one each |
| 26 | 13 T | DOUT loaded, DONE high for one cycle, next sample begins if START is high |

| Parameter | Value |
|---|---|
| CLK frequency | 6.5 MHz, 13 cycles a conversion |
| START, PD, comp timing inside the logic | within 0.3 of a period of their clock edge, the flow's constraints (`flow/constraint.sdc`) |
| DOUT valid | from the rising edge that raises DONE until the next DONE, or until PD rises |
| Acquisition time | 2.5 CLK cycles (385 ns) |

### Power-down and wake-up

PD high turns off the bias, preamplifier and latch, holds the logic in reset with DONE and DOUT low, opens the sampling gates and resets the top plate to VCM. The LSB-side drivers hold their plates at VSS, while the MSB-side drivers turn off and leave their plates floating with the charge they held, so that no plate falls while the top reset closes. The drivers' enable turns them off before any gate sees its data change, so a plate at VREF loses under 0.3 mV as PD rises (modes bench). Those plates meet VIN again at the first sampling after PD. The logic resets at once when PD rises, and DOUT is cleared. After PD falls, the bias starts through its start-up circuit and the reset synchroniser releases the logic on the second rising CLK edge. A conversion may start 1 us after PD falls. CLK may stop while PD is high. PD must be high while VDD ramps up.

## Electrical characteristics

VDD 1.62 to 1.98 V, -40 to 125 C, VREF 1.2 V and VCM 0.6 V from the source impedances under Integration, CLK 6.5 MHz, START held high (500 kS/s). Minimum and maximum are taken over the three sign-off corners, and typical is tt (1.8 V, 27 C). The other two corners are ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C).

The source column says where each figure comes from. "Extracted blocks" means a transistor simulation in ngspice with the capacitor array, the sampler, the preamplifier and the latch extracted from their layouts, and the drivers and the bias as schematics, with estimated wire loads between the blocks. "Model" means the real-number model (`doc/model.md`) with the bit weights of the extracted array and the offset and noise of the comparator, all simulated at the same corner. The runs are named below the table.

| Parameter | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | bit | | |
| Conversion rate | | 500 | | kS/s | | |
| Input range | 0 | | VREF | V | | |
| Input range with the top plate within VSS and VDD, after a conversion of code 0 | 0 | | 1.30 | V | extracted blocks | A, D |
| DNL | -0.010 | -0.007 to +0.053 | +0.107 | LSB | model | A |
| INL (end-point line) | | 0.047 | 0.098 | LSB | model | A |
| Missing codes | | 0 | 0 | | model | A |
| Largest DNL magnitude over 200 MIM mismatch samples at tt | | | 0.285 | LSB | model | C |
| SNDR, -0.5 dBFS at 49.9 kHz | 60.03 | 60.51 | 60.79 | dB | model | A |
| ENOB | 9.68 | 9.76 | 9.81 | bit | model, from SNDR | A |
| Code error at eight DC inputs | 0 | 0 | 0 | LSB | extracted blocks | A |
| Width error of codes 32 and 512, the codes above the carries, from transition levels on transistors | | 0.002 | 0.104 | LSB | extracted blocks | A |
| Transition levels at codes 32, 33, 512 and 513, transistors against model | | 0.026 | 0.076 | LSB | both | A |
| Model against transistors at eight DC inputs | 0 | 0 | 0 | LSB | both | A |
| Offset at VIN, without mismatch | 0.0075 | 0.0076 | 0.0078 | mV | extracted blocks | A |
| Step of the top plate as its reset opens, at VIN | | -0.020 | | mV | extracted blocks | A |
| Offset at VIN, mean and 3 sigma of 30 mismatch samples | -3.87 | 0.21 | 4.29 | mV | extracted blocks | A |
| Untrimmed offset, 3 sigma plus systematic | | 4.30 | | mV | extracted blocks | A |
| Comparator noise at VIN, .noise estimate | 138 | 168 | 207 | uV rms | extracted blocks | A |
| kT/C noise at VIN | 27.5 | 33.6 | 41.9 | uV rms | extracted blocks | A |
| Sampling capacitance | 3.93 | 4.49 | 5.09 | pF | extracted blocks | A |
| Active power from VDD and VREF | | 79.90 | | uW | extracted blocks | A |
| of which from VREF | | 5.4 | | uW | extracted blocks | A |
| Control logic power, routed, Liberty estimate with propagated activity (the routed netlist on transistors in continuous conversion draws more) | | 17.9 | | uW | routed logic, tt Liberty | B |
| Power-down current, VDD, VREF and VCM | 0.009 | 0.009 | 0.556 | uA | extracted blocks, routed logic | A |
| Conversion started 1 us after PD falls, code error | 0 | 0 | 0 | LSB | extracted blocks | A |
| Bias current after a 1 ms supply ramp, over its operating point | 1.000 | 1.000 | 1.000 | | schematic bias, extracted preamplifier | A |
| Settling of any bottom plate 60 ns after its trial, at the top plate | | 0.099 | 0.107 | LSB | extracted blocks | A |
| Top plate from the first START on, back to back | 0.106 | | 1.367 | V | extracted blocks | A |
| Top plate from the first START on, single-shot and through PD | 0.103 | | 1.435 | V | extracted blocks | A |
| Top plate at an over-range sampling of 1.3 V after code 0 | 0.029 | | 1.523 | V | extracted blocks | A |
| Fall of a plate at VREF as PD rises | | 0.002 | 0.099 | mV | extracted blocks | A |
| Fall of a plate at VREF at a launch after code 1023 | | 4.44 | 4.61 | mV | extracted blocks | A |
| Node x from the first START on, back to back | 0.453 | | 1.835 | V | extracted blocks | A |
| Node x from the first START on, single-shot and through PD | 0.394 | | 1.821 | V | extracted blocks | A |

Runs:

- A: the CI run of `make check` (`signoff run signoff/sar_adc.toml` at tt, ss_cold and ff_hot), whose rows are listed in the README. `make datasheet-plots` reruns the model and convert benches at the same corners for the plots and gives the same figures.
- B: the flow bench on the routed and extracted logic (`make flow`, `doc/flow.md`): OpenSTA's power with the tt Liberty for continuous conversions, comp at an activity of 0.5 a clock cycle, start and pd held, and the activity of every other net propagated.
- C: `make model-mc`, record in `doc/model_mc.md`.
- D: the modes bench with its over-range input swept, `signoff sim signoff/sar_adc.toml modes --corner CORNER --at vover=VALUES` at each corner, with the comparator and sampler still schematics (`doc/notes/modes-overrange-input.md`); 1.29 V was the least of the three corners' limits (1.29 V at ss_cold, 1.32 V at tt, 1.38 V at ff_hot). With the drawn blocks the over-range sampling of 1.3 V in run A keeps the top plate within the rails at all three corners, so the range is given to 1.30 V; it was not swept again.

The transition levels behind DNL and INL are found by bisection in the model with its noise off, so they carry the mismatch-free weights of the extracted array at each corner. The mismatch of the MIM units is in run C only. Comparator noise is an estimate from .noise of the preamplifier at its balanced operating point, because ngspice has no periodic noise analysis, and is referred to VIN through alpha, the sampling capacitance over the whole top-plate capacitance (0.80 to 0.84). The offset is found by a binary search of VCM from the first decision on, as in a conversion, to 6 uV at the comparator. With the drawn comparator and sampler the systematic offset is 0.008 mV at VIN at every corner, and the eight mid-code inputs lie 0.42 to 0.51 LSB from the model's nearest transition, so every code is exact at every corner. Codes 32 and 512 are the codes above the carries into bm0 and bm4, and the LSB step alone sets their widths. The carries set the widths of codes 31 and 511 below them, which the DNL row gives from the model and the carries bench does not measure; on transistors the carry code 511 is wider than in the model at ff_hot. The back-to-back range of the top plate comes from the convert bench, and the single-shot range from the modes bench, which ends conversions at codes 1023 and 0 with START low, raises PD in a conversion with most plates at VREF and converts 1 us after PD falls. The over-range figures of the modes bench are outside the input range and no row holds them. Above VREF the first trial takes the top plate below VCM by alpha times the excess, so an input above 1.29 V after a conversion of code 0 can forward-bias the junction of the top reset switch for a moment at ss_cold (-4.8 mV at 1.3 V), while every code stays right. The plates' falls are bm4's, the MSB plate, whose drop the modes bench holds to 10 mV at most.

### Across the wider corners

The convert, modes, drivers and carries benches were also run, outside CI, at seven crossings of process, supply and temperature (`make crossings`, record in `doc/crossings.md`, with the same extracted blocks): ss at 1.62 V and 125 C, ff at 1.62 V and 125 C, sf and fs at 1.62 V and both ends of temperature, and ff at 1.98 V and 125 C with high poly resistance. Every code is exact at every one. The top plate stays between 0.115 and 1.371 V back to back and between 0.112 and 1.436 V single-shot and through PD, and node x between 0.394 and 1.843 V. Every bottom plate settles within 0.227 LSB in 60 ns (ss, 1.62 V, 125 C), codes 32 and 512 are within 0.104 LSB of 1 LSB wide, and their transition levels within 0.075 LSB of the model's.

### Control logic

sar_ctrl is placed and routed by the kit's stock OpenROAD flow for sky130_fd_sc_hd (`make flow`, `doc/flow.md`) and timed with its extracted parasitics and a 5 % derate.

| Parameter | Slow (ss, 1.60 V, 100 C) | Fast (ff, 1.95 V, -40 C) | Unit |
|---|---|---|---|
| Setup slack at 6.5 MHz | 28.545 | 30.013 | ns |
| Hold slack | 0.483 | 0.195 | ns |
| Routing violations | 0 | | |
| Block | 66.1 x 66.1 um, 33 flip-flops, 204 cells | | |

The kit's Liberty for sky130_fd_sc_hd has no 125 C corner, so the slow timing corner is at 100 C.

## Plots

DNL and INL at the corner with the largest DNL (ff_hot, model, `make datasheet-plots`):

![DNL and INL](dnl_inl.png)

Output spectrum at the corner with the lowest SNDR (ff_hot, model, 4096 samples, `make datasheet-plots`):

![spectrum](spectrum.png)

Code error of the eight DC inputs of the convert bench at the three sign-off corners (`make datasheet-plots`) and the seven crossings (`make crossings`), transistors with the extracted blocks:

![conversion error](conversion_error.png)

The plots are drawn by `scripts/datasheet_plots.py` through `make datasheet-plots`, which runs the model and convert benches at the three corners itself.

## Integration

### Supplies and references

| Pin | Source used in every testbench | Note |
|---|---|---|
| VDD | ideal source | 41.4 uA mean at tt while converting (run A, the active power less its VREF part), without the control logic, whose power is given apart under Electrical characteristics |
| VREF | 1.2 V through 200 Ohm | 4.5 uA mean at tt while converting, drawn in steps at each trial |
| VCM | 0.6 V through 1 kOhm | charges the top plate while sampling, and carries only leakage otherwise |
| VIN | source through 1 kOhm | charges about 4.5 pF within the 385 ns acquisition |

The macro holds no decoupling of its own on VREF or VCM, and every figure above was made with no capacitor outside the macro. A VREF source of 200 Ohm or less needs none. A larger VREF impedance, a VCM source above 1 kOhm or a VIN source above 1 kOhm was not simulated. The VIN source must settle the sampling capacitance to 0.5 LSB in 2.5 clock cycles. The reference and the input must share the ground of VSS, because the code is the ratio of VIN to VREF.

### Power-up

PD must be high while VDD ramps, so that the logic starts in reset. The bias starts through its start-up circuit from any supply ramp up to 1 ms (startup bench). After PD falls, the first START may be given on the third rising CLK edge, and the first conversion that counts should begin 1 us after PD falls.

### Digital interface

Every logic pin has a sky130_fd_sc_hd__buf_2 inside the macro. The testbenches drive CLK, START and PD through 50 Ohm with 1 ns edges and load each output with 10 fF. DOUT changes only at the rising CLK edge that raises DONE, so it can be captured on the falling edge of that cycle or on any later edge before the next DONE.

### Layout

The capacitor array, the sampler, the preamplifier and the latch are drawn, each DRC clean in KLayout and Magic and LVS matched, and the control logic is placed and routed (66.1 x 66.1 um). The drivers and the bias are schematics, and the blocks are not yet assembled, so the macro has no outline or pin placement for integration. The wires between the blocks are estimated loads in the top netlist. The wire from the sampler's x reset to the array's x entry is not among them, and its load (about 20 fF by hand for 255 um) will need the bridge resized once it is drawn.

| Block | Script | Area | Own row on the extracted block, worst corner |
|---|---|---|---|
| sar_cdac | `layout/sar_cdac.tcl` | 17012 um2 | worst carry DNL from its weights, 0.078 LSB at ff_hot |
| sar_sample | `layout/sar_sample.tcl` | 1376 um2 | sampled error after a full-scale step, 0.0012 LSB at ff_hot |
| sar_preamp | `layout/sar_preamp.tcl` | 5753 um2 | output time constant, 3.75 ns at ss_cold |
| sar_latch | `layout/sar_latch.tcl` | 877 um2 | decision time for 0.25 LSB at its inputs, 18.3 ns at ss_cold |

![sar_cdac layout](sar_cdac_layout.png)

![sar_sample layout](sar_sample_layout.png)

![sar_preamp layout](sar_preamp_layout.png)

![sar_latch layout](sar_latch_layout.png)

