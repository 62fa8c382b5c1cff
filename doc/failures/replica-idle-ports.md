# Replica lines sat too high with only unselected dummy ports

The first replica group had one (AND) or three (NOR) conducting ports and left every other dummy port off. A real bitline has two selected ports, and a selected port whose cell stores 1 still takes charge from RBL into its middle node when RWL rises. The bitlines therefore started lower than the reference lines and the AND reference sat about 40 mV high at typical and fast.

Fix: each reference line has four selected ports. One (AND) or three (NOR) of them conduct and the rest have their lower gate at VSS, so a line's charge sharing matches two bitlines. The dummy wordline was then sized up by two, because it drives twice the gate load of a read wordline and had lagged RWL.
