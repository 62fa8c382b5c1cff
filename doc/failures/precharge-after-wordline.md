# Precharge turned off after the wordline enable

Yosys's default area mapping derived PRE from RD_EN through one more gate. At typical the precharge devices turned off about 80 ps after the wordline enable rose, so every selected read port first fought the precharge.

Fix: the controller is mapped for delay and without o21ai and nor2 cells, so PRE and RD_EN both come from one NAND of CLK and the read latch and are one gate apart. The dummy wordline also holds PRE_B high until DWL is low, so precharge returns only after every wordline has fallen.
