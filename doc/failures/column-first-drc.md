# First column layout had three DRC errors

The first run of the kit's KLayout deck on build/gds/column.gds gave one Gat.b and two M1.b errors. The contact pad on the write wordline strap sat 0.10 um above the bottom wordline gate, which the deck reads as a notch in one poly shape. The Metal1 pad over the Q gate contact came 0.175 um from the Metal1 pad of the VDD via beside it.

Fix: the strap's pad moved up to leave 0.18 um of poly notch, and the Q gate contact lost its own pad, since the vertical Q strap already covers it with the 0.05 um end enclosure.
