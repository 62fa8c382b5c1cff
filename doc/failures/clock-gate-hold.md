# Input latches caught the complement through the clock gate

The first clock gate made CLK_G with a NAND2 and an inverter. The input latches close on CLK_G, and the compute bench changes A, B and D to their complement 0.2 ns after each rising edge. With the two gate delays added at slow (1.08 V, 85 C), the first compute (rows 0 and 5) also raised RWL15, and a later one raised rows 0 and 10 about 0.4 ns after its own rows, so the bench found no clean wordline edge (`signoff sim signoff/blazerow.toml compute --corner slow --at temp=85 --samples 0`, run in a scratch copy with the bench stimulus that carries the PD_MODE pins).

A pass gate in place of the NAND2 and inverter was not enough. CLK_G then trailed CLK by about 70 ps at its midpoint, LAT crossed half supply 0.3 ns after the edge and LATB 0.45 ns after it, and row 15 was still written in the fourth cycle.

Fix: CLK_G comes from a pass gate on CLK (2 and 4 um) that is opened by the held enable and shunted low while it is shut, and latch_control has a 3 um CLK pull-down and a 3.6 um LATB pull-up. In a scratch run of the first 38 ns of the compute stimulus at slow, 85 C, LAT now crosses half supply 0.16 ns and LATB 0.22 ns after the edge, and no wrong row rises. The margin against the 0.2 ns input change is small.
