# Controller state flip-flops mapped as two flip-flops and a latch

The power-down state must follow PD_REQ and PD_MODE while RST_N is low, so each state bit needs an asynchronous set and an asynchronous reset. `dfflibmap` does not use the kit's only cell with both (sg13g2_sdfbbp_1, a scan flip-flop) and emulated each bit with two sg13g2_dfrbpq_1, one sg13g2_dlhrq_1 and a multiplexer ("Emulating async set + reset with several FFs and a mux"). That breaks the limit of five sequential cells.

Fix: the synthesis script legalises the state bits to `$_DFFSR_PNN_` and maps that onto sg13g2_sdfbbp_1 with SCE and SCD tied low (scripts/controller_dffsr_map.v). The flow takes the netlist of `make controller` (SYNTH_NETLIST_FILES), because its own synthesis maps flip-flops with dfflibmap alone. Found by synthesising a single set and reset flip-flop with Yosys 0.69 before the controller was written.

The flip-flops were first named after the net on their Q output (ISO), and a planted case that takes ISO from another net then failed to synthesise instead of failing the bench. They are now named after the request on their D input (iso_flop0 and retain_flop0).
