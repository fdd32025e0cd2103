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

Every parameter is taken at the corner of the run from simulations with the array, sampler, preamplifier and latch extracted from their layouts. The drivers and the bias are simulated as schematics.

| Plusarg | Unit | Source |
|---|---|---|
| `weight_bm4` .. `weight_bl0` | LSB | weights deck, top-plate response to each bottom plate normalised to a VIN step of 1024 LSB |
| `alpha` | | weights deck, top-plate response to a VIN step |
| `comparator_offset` | V at the comparator input | offset deck, input_offset_mv times the alpha of the same run |
| `comparator_noise` | V rms at the comparator input | noise deck, input_noise_uv (.noise estimate, 100 Hz to 1 GHz) |
| `sample_cap` | F | alpha times the capacitance from the MSB-side plates to top (`benches/sample_cap.sp`) |
| `temp_c`, `vref`, `vcm` | C, V | the corner |
| `seed` | | the sample's seed, 1 without mismatch |

The offset deck finds the VCM shift at which the decision flips and refers it to VIN through its own alpha, so the product of the two is the offset at the comparator input, with whatever the top reset leaves on the top plate. It searches the shift by bisection over ten decisions from the first one on, as a conversion decides, so the offset is known to 6 uV at the comparator, and the leakage of the floating top plate at 125 C (about 20 uV/us at ff_hot) enters as it does in a conversion.

The sampled noise is set by the top reset. It leaves a charge noise of kT C_top on the top plate, and C_top is the sampling capacitance over alpha, so at VIN the noise equals that of kT/C on alpha times the sampling capacitance (33.4 uV at tt in the model bench). The reset of x adds far less, because the bridge divides it by about 32, and it is left out.

## Model bench

The command bench `model` (`scripts/model_bench.py model`) runs the weights, offset and noise decks and the capacitance deck at its corner, one after another, through the sign-off header and cell netlist. Each deck's own includes of cells are dropped, since the netlist holds them. A missing or repeated figure, an ngspice error line or a non-zero exit fails the bench. The bench then compiles the model with Icarus and runs it twice.

The static figures come from the code-transition levels, not from a histogram. A histogram would need about 1000 hits a code (10^6 conversions) to judge 0.5 LSB to a few hundredths, and with the noise on it would blur the code edges. The model is deterministic with its noise off, and its code never falls as vin rises, so each transition T(c), the least input that gives code c or more, is found by bisection to 1e-4 LSB. The comparator offset stays on, since it only shifts every transition. DNL is each code width over the mean width of codes 1 to 1022, less one, so a gain error does not show. INL is taken against the line through the end transitions. A code narrower than twice the search step is missing.

SNDR comes from 4096 conversions of a -0.5 dBFS sine of 409 cycles, at 500 kS/s with START held, with offset, comparator noise and kT/C noise on. No window is applied. The signal is the single bin 409, DC is left out, and every other bin up to Nyquist counts as noise and distortion. The testbench with its default, ideal parameters gives 61.45 dB, the SNDR of an ideal 10-bit quantiser at -0.5 dBFS.

The measurement code is `scripts/adc_metrics.py`, with its tests in `tests/test_adc_metrics.py`.

## Agreement bench

The command bench `agreement` runs the convert deck (transistors, extracted blocks, control logic through d_cosim) and the model on the same eight DC inputs in the same order, back to back with START held high. The inputs are read from the deck's VIN source. The model takes its weights, alpha and offset from its own runs of the weights, offset and capacitance decks at the same corner. The noise is left off, because devices make no noise in an ngspice transient, so the transistor codes carry none. The bench prints the worst code difference as max_diff_lsb.

## Results

The figures come from the command benches of `signoff/sar_adc.toml` in the CI run of `make check`. The bit weights, alpha and sampling capacitance come from the extracted array, and the offset and noise from the extracted comparator and sampler.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dnl_max_lsb | 0.0525 | 0.0051 | 0.1070 | 0.5 |
| dnl_min_lsb | -0.0067 | -0.0050 | -0.0096 | -0.5 |
| missing_codes | 0 | 0 | 0 | 0 |
| inl_max_lsb | 0.0470 | 0.0062 | 0.0980 | |
| sndr_db | 60.51 | 60.79 | 60.03 | 55 (58 at tt, stretch) |
| max_diff_lsb (agreement) | 0 | 0 | 0 | 1 |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha | 0.8194 | 0.8371 | 0.7954 |
| sampling capacitance | 4.488 pF | 5.088 pF | 3.933 pF |
| offset at VIN | 0.0076 mV | 0.0075 mV | 0.0078 mV |
| comparator noise at VIN | 168 uV | 138 uV | 207 uV |
| kT/C noise at VIN | 33.6 uV | 27.5 uV | 41.9 uV |

The agreement bench prints each input's distance from the model's nearest transition. The eight mid-code inputs lie 0.46 to 0.51 LSB from it at tt, 0.49 to 0.50 LSB at ss_cold and 0.42 to 0.51 LSB at ff_hot, so a difference of one code would need a difference of that size between model and transistors. The carries bench (`scripts/carries_bench.py`) measures that difference directly: it runs the model with the same parameters for the transition levels into and out of codes 32 and 512, writes them into the carries deck as the starting points of a servo on the input of the converter on transistors, and prints both sets of levels. In the CI run they agree within 0.026 LSB at tt and 0.076 LSB at ss_cold and ff_hot, one to three steps of the servo's resolution.

## Monte Carlo over the MIM mismatch

`make model-mc` runs the weights deck through `signoff sim` with 200 fixed-seed mismatch samples at tt, so the kit's MIM mismatch is the one sign-off loads, and runs the model's static DNL on each sample's weights. It is not part of CI and takes about 11 min on two cores (3 min of weights decks, 8 min of transition searches). Its record, Model DNL over the MIM mismatch, is written by `scripts/model_mc.py` and lists the yield against +-0.5 LSB with no missing code, the worst sample and every failing sample. All 200 samples pass. The worst (sample 93) reaches +0.285 LSB at the MSB transition (code 511), and the worst major-carry DNL of the weights deck has a sigma of 0.111 LSB over the samples.
