# Real-number model

The model in `model/` is a SystemVerilog description of the sampler, the capacitor array and the comparator, built around the RTL of the control logic, `rtl/sar_ctrl.sv`, exactly as it runs in the converter. It holds no delays. Each analog block is one equation evaluated at the event that matters to it, so a conversion costs a few hundred microseconds of CPU time in Icarus Verilog. The model converts what the transistors would convert if the array had the bit weights of the extracted layout and the comparator had the offset and noise of the preamplifier and latch at the same corner.

| Module | Behaviour |
|---|---|
| `sar_adc_model` | top level with the pins clk, start, pd, vin (real), dout[9:0] and done; reads the parameters below as plusargs |
| `sar_sample_model` | holds vin at the falling edge of rst, the sampling instant, and adds a Gaussian kT/C draw |
| `sar_cdac_model` | top = vcm + sum of weight x plate step / total capacitance, with a total of 1024/alpha LSB |
| `sar_comparator_model` | comp = (vcm - top + noise > offset) at the rising edge of latch_clk, with a fresh Gaussian draw each decision |
| `sar_model_random` | xorshift32 and Box-Muller, so every simulator gives the same draws for a seed |
| `sar_adc_model_bench` | testbench: transition search, coherent sine or a list of DC inputs, with START held high |

## Parameters

Every parameter is taken at the corner of the run from simulations on the extracted array. The preamplifier, latch, sampler and bias are simulated as schematics.

| Plusarg | Unit | Source |
|---|---|---|
| `weight_bm4` .. `weight_bl0` | LSB | weights deck, top-plate response to each bottom plate normalised to a VIN step of 1024 LSB |
| `alpha` | | weights deck, top-plate response to a VIN step |
| `comparator_offset` | V at the comparator input | offset deck, input_offset_mv times the alpha of the same run |
| `comparator_noise` | V rms at the comparator input | noise deck, input_noise_uv (.noise estimate, 100 Hz to 1 GHz) |
| `sample_cap` | F | alpha times the capacitance from the MSB-side plates to top (`benches/sample_cap.sp`) |
| `temp_c`, `vref`, `vcm` | C, V | the corner |
| `seed` | | the sample's seed, 1 without mismatch |

The offset deck finds the VCM step at which the first decision flips and refers it to VIN through its own alpha, so the product of the two is the offset at the comparator input, charge injection of the top reset included. Its ramp moves in 0.2 mV steps, so the offset is known to 0.1 mV at the comparator (0.1 LSB at VIN).

The sampled noise is set by the top reset. It leaves a charge noise of kT C_top on the top plate, and C_top is the sampling capacitance over alpha, so at VIN the noise equals that of kT/C on alpha times the sampling capacitance (33.4 uV at tt in the model bench). The reset of x adds far less, because the bridge divides it by about 32, and it is left out.

## Model bench

The command bench `model` (`scripts/model_bench.py model`) runs the weights, offset and noise decks and the capacitance deck at its corner, one after another, through the sign-off header and cell netlist. Each deck's own includes of cells are dropped, since the netlist holds them. A missing or repeated figure, an ngspice error line or a non-zero exit fails the bench. The bench then compiles the model with Icarus and runs it twice.

The static figures come from the code-transition levels, not from a histogram. A histogram would need about 1000 hits a code (10^6 conversions) to judge 0.5 LSB to a few hundredths, and with the noise on it would blur the code edges. The model is deterministic with its noise off, and its code never falls as vin rises, so each transition T(c), the least input that gives code c or more, is found by bisection to 1e-4 LSB. The comparator offset stays on, since it only shifts every transition. DNL is each code width over the mean width of codes 1 to 1022, less one, so a gain error does not show. INL is taken against the line through the end transitions. A code narrower than twice the search step is missing.

SNDR comes from 4096 conversions of a -0.5 dBFS sine of 409 cycles, at 500 kS/s with START held, with offset, comparator noise and kT/C noise on. No window is applied. The signal is the single bin 409, DC is left out, and every other bin up to Nyquist counts as noise and distortion. The testbench with its default, ideal parameters gives 61.45 dB, the SNDR of an ideal 10-bit quantiser at -0.5 dBFS.

The measurement code is `scripts/adc_metrics.py`, with its tests in `tests/test_adc_metrics.py`.

## Agreement bench

The command bench `agreement` runs the convert deck (transistors, extracted array, control logic through d_cosim) and the model on the same eight DC inputs in the same order, back to back with START held high. The inputs are read from the deck's VIN source. The model takes its weights, alpha and offset from its own runs of the weights, offset and capacitance decks at the same corner. The noise is left off, because devices make no noise in an ngspice transient, so the transistor codes carry none. The bench prints the worst code difference as max_diff_lsb.

## Results

The figures come from the command benches of `signoff/sar_adc.toml`, run with `signoff sim` at one corner each, except the agreement at ff_hot, which comes from the clean run of `signoff run --only faults`. The bit weights, alpha and sampling capacitance come from the extracted array, and the offset and noise from schematic comparator blocks on the extracted array.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dnl_max_lsb | 0.0127 | 0.0063 | 0.0566 | 0.5 |
| dnl_min_lsb | -0.0057 | -0.0321 | -0.0079 | -0.5 |
| missing_codes | 0 | 0 | 0 | 0 |
| inl_max_lsb | 0.0119 | 0.0303 | 0.0536 | |
| sndr_db | 60.48 | 60.81 | 59.99 | 55 (58 at tt, stretch) |
| max_diff_lsb (agreement) | 1 | 1 | 0 | 1 |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha | 0.8276 | 0.8446 | 0.8047 |
| sampling capacitance | 4.488 pF | 5.088 pF | 3.933 pF |
| offset at VIN | -0.483 mV | -0.474 mV | -0.746 mV |
| comparator noise at VIN | 173 uV | 141 uV | 215 uV |
| kT/C noise at VIN | 33.4 uV | 27.4 uV | 41.7 uV |

The model bench takes about 45 s at each corner, of which the offset deck takes most, the transition search about 6 s and the sine about 1.5 s. The agreement bench takes about 2 min at each corner.

The offset of about -0.4 LSB at VIN puts every mid-code input about 0.1 LSB below the model's next transition, which is close to the offset deck's resolution of +-0.1 LSB at VIN. A difference of one code is therefore expected wherever the transistors sit 0.1 LSB lower. At tt the eighth input (code 767.5) converts to 768 on transistors and to 767 in the model, whose transition to 768 lies at 767.59 LSB. At ss_cold the transistors give one code more than the model at codes 703 and 127, whose five LSB bits are all ones, and agree at the other six inputs. At ff_hot the offset of -0.64 LSB moves every input above its next transition, and both give the ideal code plus one at all eight inputs.

## Monte Carlo over the MIM mismatch

`make model-mc` runs the weights deck through `signoff sim` with 200 fixed-seed mismatch samples at tt, so the kit's MIM mismatch is the one sign-off loads, and runs the model's static DNL on each sample's weights. It is not part of CI and takes about 11 min on two cores (3 min of weights decks, 8 min of transition searches). Its record, Model DNL over the MIM mismatch, is written by `scripts/model_mc.py` and lists the yield against +-0.5 LSB with no missing code, the worst sample and every failing sample. All 200 samples pass. The worst (sample 29) reaches +0.384 LSB at the MSB transition (code 511), and the worst major-carry DNL of the weights deck has a sigma of 0.112 LSB over the samples.
