# Preamplifier cascodes: gate contact side and poly spacing

The cascodes xc1 and xc2 are drawn under the quad as one generated cell, xc2 in orientation 90 and xc1 as its mirror image, with their gate contacts towards the axis and joined there to VSS.

The first draw placed xc1 in orientation 90v, which put its gate contact on the outer end. The metal 1 that joins the gates then ran over the diffusion of xc1 without reaching its gate, and `signoff extract signoff/sar_preamp.toml sar_preamp` reported 14 nets against 13, with one pfet_01v8_lvt gate unconnected at (1.46, -34.35). Magic's 90v is the reflection (x, y) to (y, x) and 90h the reflection (x, y) to (-y, -x), so the mirror image of 90 about a vertical axis is 90h. With 90h the layout matched.

The dummies at the ends of the cascode row were placed 5.3 um from the cascodes, which left 0.18 um between the end of each cascode's poly and the poly of the dummy's gate contact (poly.2 in KLayout at 2 places, in Magic at 6, `signoff run signoff/sar_preamp.toml`). At a pitch of 5.4 um the spacing is 0.28 um and both decks are clean.

The cascode gate bias added one more finding. cg runs down the cell's axis on metal 4 and crosses the inp and inn buses, and the first extraction gave 0.957 fF from cg to inp against 1.053 fF to inn, because the inn crossing lies nearer the cascode gates and the metal that joins them. A metal 2 stub of 1 um on cg beside the inp crossing brings them to 1.057 and 1.055 fF.

