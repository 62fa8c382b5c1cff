# Power-down operating point of the whole macro was not reliable

The first retention bench took its starting state from an operating point of the whole macro with nodesets on the cells and the controller. The controller's power-down flip-flop and some cells settled in a metastable state, and ngspice silently carried on with a transient operating point.

Fix: the operating point is taken only for the array, replicas and power gate, which have no feedback beyond the cell latches, and only for the settled levels of VGND, the read bitlines and the reference lines. The macro transient starts with `uic` from those levels, with the cells, the power-down flip-flop and the precharge and write lines set by `.ic`.
