# Replica lines no longer twice a bitline after extraction

The replica lines carried the schematic's estimates: port junctions of 0.051 pF on both sides of each port and 10 fF of wire, twice the 5 fF that the column's schematic gave RBL. The drawn column extracts 6.34 fF on RBL, and its read ports have a 55.5 fF drain on RBL but only 13.5 fF on their shared middle node. With the extracted column in the macro, the compute bench at typical (`signoff sim signoff/blazerow.toml compute --corner typical --at temp=27`) gave a margin of 31.2 mV where the schematic had given 62 mV, with the closest level on the NOR side. The sensing bench at typical gave REF_AND at 0.530 and REF_NOR at 1.559 times the one-cell drop, against 0.5 and 1.5.

Fix: the replica's ports take the drawn port's junctions, and its wire went to 11.5 fF. Twice the extracted RBL wire (12.7 fF) put REF_AND at 0.475 of the drop, because the bitline's coupling to the wordlines and storage nodes is not a plain ground capacitance. At 11.5 fF the sensing bench at typical gives ratios of 0.491 and 1.508, with the AND-mode levels 104.2 and 104.1 mV from REF_AND. The replica is still an estimate and not drawn, so its ratio drifts with corner (0.434 to 0.527 for REF_AND over the sensing rows), which the sensing rows hold.
