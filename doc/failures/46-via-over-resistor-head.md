# 46 Via over a resistor head left DEGEN open

The first layout of xo_squarer failed LVS with DEGEN open between MN1's source and the top of the first resistor segment. The wire came down on metal3 and landed on the segment's head through a via2 and a via1 placed on the head's metal1. Every shape was present and overlapped in the layout, but the extraction split the head from the via. The kit's res_high_po generator contacts each head through a column of li to metal1 contacts that fills almost the whole head, so the via1 sat on top of that contact, and the head's metal1 and the via's metal1 came out as two nets.

The head is now left as the generator draws it. A metal1 wire runs from the head across the guard ring, and the via1 and via2 stand on that wire above the ring. VSS reaches the last segment and the dummies the same way. The layout then matched the schematic. The same applies to every res_high_po drawn by the kit's generator, so no via is placed over a head's contact in the other cells either.
