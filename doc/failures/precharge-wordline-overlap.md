# Precharge turned off after the read wordlines rose

The controller testbench reported an overlap of precharge and a read wordline in every read and compute cycle. PRE and RD_EN leave the controller together, and at typical the column block put PRE_B at 50% 14 ps after RWL (18 ps at slow, 10 ps at fast). The precharge device therefore still fought the first read current of each cycle, against the intended order of precharge off first, then wordlines.

Fix: in the dummy wordline block the PRE pull-down of the precharge-hold NOR went from 0.3 to 0.8 um and the PRE_B pull-up from 2 to 4 um. PRE_B now reaches 50% 43 ps before RWL at typical and 74 ps before it at slow. Both devices are on in power-down, so the leakage does not change, and RBL at 0.5 ns after RWL moved by under 3 mV.
