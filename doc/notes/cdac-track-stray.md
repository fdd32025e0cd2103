# Bottom-plate tracks coupled to the top plate

In the first drawn array each plate had one metal 2 track in each row it used, running from its bar beside the array to its last unit in that row. Magic couples metal 2 beneath the array to the top electrodes within its 8 um fringe halo, through the slots between plates and partly through the metal 3 plates themselves, so a track collects stray to top for every unit and gap it passes. The plates' tracks passed different numbers of units, and the stray did not follow the unit count.

The capacitance to top per unit (scripts/cdac_strays.py on the extracted array) was:

| Plate | bm4 | bm3 | bm2 | bm1 | bm0 | be |
|---|---|---|---|---|---|---|
| fF per unit | 7.416 | 7.465 | 7.445 | 7.445 | 7.484 | 7.480 |

Against its share of the sub-array that is -0.35 fF on bm4 and +0.22 fF on bm3. The weights bench on the extracted array gave bm4 511.93 LSB and bm3 256.06 LSB at tt, so the carry into bm4 was -0.15 LSB before any bridge error.

Each unit now has a track of its own that runs the whole row, so a plate collects the same stray for every unit it owns, and VSS tracks tied to the dummies run beside the outermost tracks. In a trial without those guards the outermost tracks took several times the stray of the inner ones, and bm2, with two outer tracks, stood 0.23 fF above its share. With the guards every MSB plate has 7.413 fF to top per unit, and the weights bench (extracted array) gives the MSB weights 32, 64, 128, 256 and 512 LSB within 0.002 LSB at tt, ss_cold and ff_hot.
