# Comparator latch layout: offset from unequal wiring

The latch testbench feeds the latch alone with a 0.29 mV difference of alternating sign, and a drawn latch that passed DRC and LVS failed it. The version that went through `signoff run signoff/sar_latch.toml` first made no decision at the 0.35 V and 0.5 V common modes at tt and ff_hot, since q kept its state from one decision to the next, and took 29.43 ns at ss_cold. The schematic decides within 2.29 ns at tt.

## Cause

The d nodes of the latch hold only a few femtofarads, so the latch is far more sensitive to unequal wiring than to a common load. In the offset deck at tt (the schematic latch with one capacitor added, the array extracted, no mismatch) 0.1 fF on d1 moved input_offset_mv from 0.113 to -0.779 mV and 1 fF on o1 moved it to -3.621 mV, while 2 fF on both d nodes or both o nodes, or 5 fF on both inputs, left it at 0.113 mV. A search of the flip of the latch alone, in a deck that is not kept, gave about 0.1 mV at its input for each aF of difference between d1 and d2.

Magic couples shapes of one layer up to 8 um apart, and the A B B A pair maps each input device onto itself in the mirror, so d1 and d2 cannot be mirror images of each other. The extracted cell showed these differences:

- With a dummy at each end only, the inner B devices had each other as neighbours and the outer A devices had the dummies, which put 0.25 fF more on inp than on inn. A third dummy on the axis brought this to 37 aF, and that was the version that failed as above.
- Each gate was contacted at both ends. The unwired contacts of the input row faced those of the logic row across the channel, which coupled clk to inn by 6.9 aF and inp to o1 and o2 by 5.7 aF each.
- With the gates contacted at one end only, d1 still stood 4.8 aF below d2 and o1 2.4 aF below o2, and the testbench still failed at tt and ff_hot (26.59 ns at ss_cold). The VDD stubs of the logic row ended below the d2 stubs and not below the d1 stubs, and the upper and lower track of each pair had different tracks and stub ends nearby. With every mirrored pair of capacitances in that netlist replaced by their mean, the same netlist decided within 5.27 ns at tt.

## Fix

- A third dummy sits on the axis (D A B D B A D). Every input device then has one dummy and one device of the other side as neighbours, and each half is symmetric about its own centre with d1 and d2 exchanged.
- Each gate is contacted at one end only.
- Each pair of crossing nets runs between two shields that nothing lands on, and every stub or riser that lands on a track of the pair spans both shields.
- Every gate stub in the channel between the logic rows runs the whole height of the channel.
- VDD bars in metal 2 lie under the ends of the d1 and d2 stubs, so that the logic row further down does not see them.
- The n-well tap of the logic row lies above that row, away from the o1 and o2 tracks.

The extracted cell now has 0.7 aF more on d2 than on d1 and 0.3 aF more on o1 than on o2, in total over all their capacitances. The search deck gives 0.089, 0.085 and 0.083 mV at the input of the latch alone at tt for the three common modes.

## Results

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| latch.decision_ns | tt | 2.293 ns | 5.449 ns |
| latch.decision_ns | ss_cold | 6.450 ns | 18.338 ns |
| latch.decision_ns | ff_hot | 1.535 ns | 3.529 ns |
| offset.input_offset_mv | tt | 0.1107 mV | 0.0680 mV |
| offset.comparator_offset_mv | tt | 0.09375 mV | 0.05625 mV |
| offset.injection_mv | tt | 0.0038 mV | 0.0008 mV |

The latch rows come from `signoff run signoff/sar_latch.toml` (extracted) and `signoff sim signoff/sar_latch.toml latch --schematic` at each corner. The offset rows come from the offset deck at tt with no mismatch, once with every block as schematic and once with the latch and the array extracted and the other blocks as schematics. With the schematic latch and the extracted array the deck gives 0.1134 mV, so the drawn latch moves the systematic offset by -0.045 mV at VIN, three search steps at the comparator.

The wiring adds 171 fF to the cell, about 11 fF each on d1, d2, o1 and o2, which makes the decision about three times slower than in the schematic. The worst case, 18.3 ns at ss_cold for the 0.35 V common mode, is within the 30 ns budget.
