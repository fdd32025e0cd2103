# Array DRC: bridge spacing and wide metal 4

With the bridge 8.35 um long in row 5, its MIM was 1.22 um from the VSS metal 3 strip in the gap below. Magic reported capm.11 (1.34 um from a MIM to unrelated metal 3) and KLayout capm.2b_a (bottom plate to other metal 3) at (60.73, 58.14). The bridge of 8.10 um keeps its MIM 1.35 um from the strip and both decks are clean, so the bridge cannot grow past about 8.12 um in that row without a narrower strip.

A single x bus 3.2 um wide in each LSB gap counted as wide metal 4 for met4.5a, which asks 0.4 um from everything attached to it, and Magic reported 94 errors at the straps into the next row. Two buses of 0.8 um, joined at their ends, replaced it, and both decks are clean.
