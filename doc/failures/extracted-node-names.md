# Macro benches could not set the storage nodes of the extracted column

The extracted column is flat, so a cell's storage node is `xc5_q` inside the column rather than `xc5.q`. signoff renames a probe such as `v(xcol0.xc0.q)` when the column instance sits in the deck itself (the sensing bench), but not when it sits inside the macro subcircuit from cells/blazerow.spice. A probe deck with `.ic v(xdut.xcol3.xc5.q)` through the macro stopped with ".ic syntax error", and so would the compute and power benches, whose `.ic` lines come from benches/pattern.py. The retention bench writes its own decks, which signoff never rewrites.

Fix: benches/pattern.py and benches/retention.py name the storage nodes in the flat form (`v(xdut.xcol3.xc5_q)`, `v(xcol0.xc0_q)`). The same probe deck then ran and read the set level back. These names no longer exist in a `--schematic` run of those benches.
