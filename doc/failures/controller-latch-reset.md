# Controller latches lost their reset in synthesis

With read_slang as the Yosys frontend, the reset branch of the operation latches (`always_latch` with `!RST_N` first) came out as a plain enable and data multiplexer. The mapped latches had no reset, and the Icarus reset test reported unknown enables until the first low phase of CLK.

Fix: the synthesis script reads the controller with `read_verilog -sv`, which keeps the reset, and the reset test runs on the mapped netlist with the kit's cell models.
