# Read bitline four times its wire estimate with shields at minimum space

The first drawn column ran RBL on Metal2 between two VSS tracks at the minimum Metal2 space (0.21 um). Magic's sidewall capacitance grows as the inverse of the spacing, and the extracted RBL carried 20.9 fF of wiring against the 5 fF that the schematic had estimated (`signoff extract signoff/column.toml column`, summed from build/extracted/column.spice). That would have slowed every read and broken the replica lines' factor of two.

Fix: the VSS tracks moved to 1.0 um either side of RBL (0.8 um of space). Both neighbours are still alike, and RBL now extracts at 6.3 fF, of which 5.5 fF goes to VSS. With the tracks 1.6 um away it fell only to 4.7 fF, so the extra width was not spent.
