# Input latches caught the complement through the clock gate

The first clock gate made CLK_G with a NAND2 and an inverter. The input latches close on CLK_G, and the compute bench changes A, B and D to their complement 0.2 ns after each rising edge. With the two gate delays added at slow (1.08 V, 85 C), the first compute (rows 0 and 5) also raised RWL15, and a later one raised rows 0 and 10 about 0.4 ns after its own rows, so the bench found no clean wordline edge (`signoff sim signoff/blazerow.toml compute --corner slow --at temp=85 --samples 0`, run in a scratch copy with the bench stimulus that carries the PD_MODE pins).

Fix: CLK_G now comes from a pass gate on CLK that is opened by the held enable and shunted low while it is shut, so it follows CLK with no gate delay. The enable still only moves while CLK is low.
