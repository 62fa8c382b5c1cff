# Transit frequency from cgg alone reads high

In this kit's PSP instances the operating-point value cgg leaves out the gate overlap and fringe capacitances (cgsol and cgdol), so a transit frequency computed from cgg alone reads high, most of all at short lengths where overlap is a large share of the gate. The sizing script takes the gate capacitance as cgg plus cgsol and cgdol.
