# Sampler DRC: via enclosures, tap ends and the dummy strips

The first draw of sar_sample failed both decks. Every via 1 was drawn at its minimum of 0.26 um, and KLayout asks 0.085 um of metal 1 and metal 2 on two adjacent sides of the cut (via.5a, m2.5), which the strips and buses gave only where they ran on past the via. Magic reported the same as 24 metal 2 and 228 metal 1 errors. The n-well tap ran to the cell's ends with the n-well, which left no enclosure there (diff/tap.10, 18 errors).

Each via 1 now carries a 0.32 um pad on both metals, and the n-well tap stops 0.3 um short of the ends. The pads then came 0.12 um apart on the two strips of each reset dummy, whose source and drain are 0.44 um apart on the same node (m1.2 in KLayout, met1.2 in Magic). The dummy's strips are now joined by one metal 1 pad across the gate, with a via on each strip, and both decks are clean. When the cell grew by 5 um for the x reset (doc/notes/sample-top-x-coupling.md), the contact rows of the VSS tap ended on a different cut and lost their 0.03 um of metal 1 at the ends (m1.4 and met1.4). The contacts of both taps now stop 0.2 um short of the tap ends.
