# Macro floated because the supply node shared the name of a parameter

The first compute deck named its supply node `VDD`, the same word as the corner parameter `vdd`. ngspice's numparam pass rewrote the node inside every subcircuit call to `{vdd}`, so the macro's own VDD pins were left on a node that nothing drove. The operating point then stalled in gmin stepping and the transient showed every internal node near 0 V.

Fix: the benches drive the macro from a node named `supply`, and no node anywhere is named after a parameter.
