# Header gates were driven too weakly for a 5 ns wake-up at slow

The first header drove the gate of its 200 um first stage from a 0.3 um inverter and the 1600 um main gate (about 3.3 pF) from a 2 um NAND2. At slow, -40 C the first gate took several nanoseconds to fall, and 10 ns after release VDDP was still 17 mV short of VDD (scratch wake-up deck of the whole macro, controller in deep sleep by reset, VDDP held at zero before release).

Fix: a 2 um pull-down on the first gate, and the main gate driven through two inverters into a stacked 16 um pull-down. The stack keeps its leakage in sleep to a few nA.
