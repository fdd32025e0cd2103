# Run time and time step of the offset deck

The offset deck took 31 s of one core at ff_hot, and CI runs it about 40 times: the 30 mismatch samples of offset_mismatch, offset_systematic, and again inside the model, agreement and carries benches. Its single transient ran at a maximum step of 0.2 ns from the operating point, so it stored 18,879 time points at ff_hot. About 7,500 of them fell in the 1.5 us sampling phase before the reset opened, in which nothing moves, and about 2,700 in the 540 ns between the last latch edge and the end of the alpha step.

## Cause

The sampling phase was meant to let the bias and the top plate settle from the operating point. With the top reset and the sampling gates closed, the operating point already is that settled state, yet at 0.2 ns a step the phase took 40 % of the time points. The remaining time went into the search itself, whose quiet half cycles the 0.2 ns limit filled with steps that the truncation error did not ask for.

## Fix

The deck now samples for 100 ns. It checks in every run that vbp has not moved by 0.1 mV and that the top plate is within 10 uV of VCM at the end of sampling, so that a failed operating point cannot pass unseen. The search runs at a maximum step of 0.5 ns, still one decision a clock cycle from the first decision on. bm0 steps up half a cycle after the last decision is read, and alpha is taken from the top plate one cycle apart, both times with the latch in reset and the VCM shift unchanged, so the run ends 150 ns after the last latch edge instead of 540 ns.

The injection step is read 60 ns after the reset opens, while the plates still sit at VIN through the sampling gates, and there it moves by several microvolts with the time step, although the top plate at the first decision does not. The deck therefore reads it from a short run of its own, 170 ns at the 0.2 ns step of its earlier figures, before the search run.

## Spread with the time step

Neither figure is settled at 0.2 ns. The flip at the comparator moves by one or two search steps (12.5 uV each) with the maximum step of the search run, as below for ff_hot (this deck with `tmax` changed, schematic blocks with the extracted array).

| Maximum step | Comparator offset |
|---|---|
| 0.05 ns | 0.21875 mV |
| 0.1 ns | 0.21875 mV |
| 0.2 ns | 0.20625 mV |
| 0.25 ns | 0.23125 mV |
| 0.3 ns | 0.23125 mV |
| 0.5 ns | 0.23125 mV |
| 1 ns | 0.23125 mV |

The 0.25 and 0.3 ns rows were run later (`signoff sim signoff/sar_adc.toml offset --corner ff_hot --at tmax=0.25n`, and 0.3n), on the circuit with the enable path of sar_driver changed, which gives the same 0.23125 mV at 0.5 ns. Only 0.2 ns gives the old deck's figure, and that step costs 0.6 of the old deck's time, so the search stays at 0.5 ns, and the two runs of the table below that move by one or two search steps from the old deck stay a listed difference against the old figures.

At 0.1 ns, the eight runs of the table below move from the 0.2 ns figures by up to 25 uV in four cases and from the 0.5 ns figures by 12.5 uV in four. The deck's 6 uV resolution is therefore finer than its numerical accuracy, which is about one search step, 0.016 mV at VIN. The injection step at ss_cold is 1.6, 0.4, 8.5, -4.7 and 6.8 uV for a step of the injection run of 0.05, 0.1, 0.2, 0.5 and 1 ns, so only its size against the -0.35 mV that the reset left there without the dummies carries meaning.

With its search at 0.2 ns, the new deck gives the old deck's figures at ff_hot exactly (0.20625 mV at the comparator, -0.6 uV step), which shows that the shorter sampling phase changes nothing.

## Results

Both decks were run with `signoff sim signoff/sar_adc.toml offset -j 1`, schematic blocks with the extracted array. Each cell of the table gives the old figure, then the new one. Side by side at ff_hot the old deck took 31.0 s wall and 31.1 s CPU, the new one 11.0 s wall and 11.2 s CPU. The five mismatch samples at tt with the nominal run (`--samples 5`), run one after the other, took 195.5 s and 66.9 s wall.

| Run | Comparator offset (mV) | input_offset_mv | alpha | injection_mv, both |
|---|---|---|---|---|
| tt | 0.09375, 0.09375 | 0.113411, 0.113407 | 0.82664, 0.826667 | 0.0008 |
| ss_cold | 0.00625, 0.00625 | 0.00740671, 0.00740646 | 0.843829, 0.843858 | 0.0085 |
| ff_hot | 0.20625, 0.23125 | 0.256628, 0.287707 | 0.803691, 0.803768 | -0.0006 |
| tt, sample 1 | 0.64375, 0.65625 | 0.778501, 0.793603 | 0.826909, 0.826925 | 0.0115 |
| tt, sample 2 | 0.00625, 0.00625 | 0.00755758, 0.00755731 | 0.826984, 0.827013 | 0.01 |
| tt, sample 3 | 0.10625, 0.10625 | 0.128745, 0.128744 | 0.825277, 0.82528 | -0.0078 |
| tt, sample 4 | 2.95625, 2.95625 | 3.57734, 3.57725 | 0.826381, 0.826403 | 0.0042 |
| tt, sample 5 | 0.90625, 0.90625 | 1.09538, 1.09534 | 0.827341, 0.827365 | 0.0082 |

The decision band is 12.5 uV in every run of both decks. Six of the eight runs keep the old flip, and ff_hot and sample 1 move by 25 and 12.5 uV at the comparator, within the spread that the old deck shows against a 0.1 ns step. The offset_mismatch figure of the five samples is 5.4587 mV with the old deck and 5.4589 mV with the new one. Over the 30 samples of the row the new deck gives 5.825 mV, against 5.80 mV in the last CI run of the old deck, in 304 s wall on one core.
