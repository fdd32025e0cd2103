# Bridge placement and the LSB tracks

With the bridge in the centre of row 5, the LSB tracks of that row ran under its bottom plate, which is x. bl4, with four tracks in that row, had 1.7 fF more to x than it has with the bridge moved, and bl0, beside the bridge with a full wing towards it, stood 0.79 fF to x above its share (scripts/cdac_strays.py, extracted array). Stray to x weighs 32 times less than stray to top, but it broke the 0.1 fF limit on strays beyond a plate's own units.

The bridge now sits at the far end of row 5 from the LSB bars, where no track reaches, and the tracks of that row stop under the next unit. That neighbour first got a full wing towards the bridge, which put 0.053 fF from bl3 to top through the bridge's top electrode and left bl3 0.20 fF above its share to x. A 0.3 um wing gives 0.024 fF to top, and the worst stray beyond its own units over all plates is then 0.046 fF (bl3).
