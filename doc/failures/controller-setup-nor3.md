# Controller missed setup at slow after the power modes

The first netlist with the two state flip-flops failed `bash benches/flow.sh` with a setup slack of -0.137 ns at slow (1.08 V, 125 C, 5% derate). abc had merged PD_REQ with both state bits into one sg13g2_nor3_1 ahead of the operation decode, and the resizer put a buffer behind it, so the path from PD_REQ to the read latch took 0.77 ns (two slow stages more than a nand4), and the time the latch borrowed was missing at PRE.

Fix: nor3 joins o21ai and nor2 in the synthesis script's dont_use list. abc then decodes the operation from READY and the inverted PD_REQ in one nand4, as it did with one flip-flop. A `(* keep *)` on the issue net was tried first and gave -0.056 ns, because it added an and2.
