# Comparator latch DRC: gate contacts, tap ends and the latch-up rule

The first drawn latch failed DRC in `signoff run signoff/sar_latch.toml` on three rules.

The unwired gate contacts of the logic rows, a kit pad of 0.29 by 0.23 um in metal 1, were below the minimum metal 1 area of 0.083 um2 (m1.6 in KLayout at 36 places, met1.6 in Magic at 108). Each gate is now contacted at one end only, which the offset of the latch needed as well (see the note on its layout offset), and the wired contacts carry a via pad of 0.32 by 0.32 um.

The contacts of the n-well tap strip ran to the ends of its metal 1, which left no enclosure there (met1.4 in Magic, 791_m1.4 in KLayout, two places each). The contacts of every tap strip now stop 0.15 um inside its ends.

The only n-well tap lay above the input row, 15.8 um from the diffusion of the pFETs in the logic row, and Magic asks for less than 15 um (LU.3, 31 places). A second n-well tap strip now runs above the logic row, tied to the VDD risers at the cell edges. Placed 0.2 um from that diffusion it broke the 0.27 um diffusion spacing (difftap.3 in KLayout at 13 places, diff/tap.3 in Magic at 98), and its via stack pad was below the 0.24 um2 metal 3 area (m3.6, met3.6). At 0.35 um from the diffusion and with a metal 3 pad of 0.4 by 0.6 um both decks are clean.
