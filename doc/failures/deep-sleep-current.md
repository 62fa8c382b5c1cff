# Deep-sleep and shut-down current above their rows

With the header, the clamps, the clock gate and the four-state controller in place, the retention bench at fast (1.32 V, 85 C) measured 0.91 uA in settled deep sleep against the deep-sleep row of 0.75 uA, and the shut-down bench 0.83 uA against 0.4 uA. Short runs of the per-block leakage decks put the array at 0.55 uA (before it had settled), the controller at 0.26 to 0.30 uA, the FOOT inverters at 0.11 uA (the footers' gate current), the replica precharge at 0.06 uA, the header at 0.05 uA and the input latches at 0.04 uA. In shut-down VGND floats up to about 1.0 V, so both storage nodes of every cell sit high.

## Write bitlines held high

The write drivers sat on VDDP, so WBL and WBLB fell to 0 V once the header was off, and every cell node at VDD leaked into them through its write access device. That is one device per cell in deep sleep and two in shut-down, about 0.1 uA and 0.2 uA by estimate.

The write drivers now sit on VDD, and WEN, which comes from the dummy wordline block on VDDP, is held low on ISO by a 0.3 um NMOS beside the DWL and DWWL clamps. With WEN low both lines stay high through every power-down, as they do between writes. Nothing on VDD reaches a VDDP diffusion: WBL and WBLB meet only the cells' access drains and the drivers' own drains, D comes from the input latches on VDD, and WEN enters the drivers at gates only. The leakage deck counts the drivers as a VDD group of their own.

| Run (fast, 1.32 V, 85 C) | Figure | Row |
|---|---|---|
| deep-sleep bench, clock low, pins low (first case, still falling) | 1.034 uA | 0.75 uA |
| deep-sleep bench, clock running, pins low | 0.962 uA | |
| deep-sleep bench, clock high, pins low | 0.835 uA | |
| deep-sleep bench, clock high, pins high | 0.946 uA | |
| deep-sleep bench, clock running, pins high | 0.932 uA | |
| deep-sleep bench, clock low, pins high | 0.917 uA | |
| deep-sleep bench, VDDP with pins high | 23.8 mV | 0.1 V |
| deep-sleep bench, lost bits | 0 | 0 |

The deep-sleep figures come from `signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0`. The row is still missed. The first case carries the bench's worst figure because VDDP starts near 0.6 V after the uic start and drains over the whole 3 us, and the current falls with it (1.06 uA at 2.25 us, 1.01 uA at 2.75 us). The later cases, with VDDP under 60 mV, read 0.84 to 0.96 uA. No run of the same bench was made on the tree before the change, so the saving is not measured against it.

The shut-down bench (`signoff sim signoff/blazerow.toml shutdown --corner fast --samples 0`) did not finish within its 60 minutes on a loaded machine, so the shut-down current with the lines held high is not measured. Its operating point gave VGND at 1016 mV, as before the change. The shut-down leakage deck (`signoff sim signoff/blazerow.toml leakage_shut --corner fast --samples 0`) gives the VDD groups below over its last 0.5 us. Its total of 1.02 uA is not settled, because VDDP is still draining there (0.24 V at 2.9 us) and the header's figure (381 nA, 1406 nA in the window before) carries that. Without the header the VDD groups add up to 0.635 uA, so shut-down stays above 0.4 uA with the lines held high.

| Group (shut-down, fast) | Current |
|---|---|
| controller | 290 nA |
| array with its power gate | 129 nA |
| input latches and latch control | 96 nA |
| replicas | 59 nA |
| write drivers | 40 nA |
| FOOT inverters | 8 nA |
| clock gate | 8 nA |
| precharge hold | 5 nA |

The light-sleep bench (`signoff sim signoff/blazerow.toml light_sleep --corner fast --samples 0`) gives 2.157 uA against its 3 uA row, with no bit lost. The compute bench at typical, 27 C (`signoff sim signoff/blazerow.toml compute --corner typical --at temp=27 --samples 0`) still writes and reads correctly: 0 errors, access 1.436 ns, margin 63.6 mV, VDDP 9.5 mV under VDD at SAE.

## Controller split, not made

The next cut would move the controller's operation sequencing onto VDDP and keep only the power-down state on VDD. Of the 40 cells of `make controller`, 19 would stay on VDD: both state flip-flops (sg13g2_sdfbbp_1), the request decode with the set and reset gates, and the gates of PG_EN, READY, SLEEP, SHUT and PRE. The other 21 (the three operation latches, the operation decode, the A and B compare, RD_EN, WR_EN and the CLK term of PRE) would move. The cell leakage of the kit's slow liberty gives the moved cells 48 % of the controller's total, so we expect about 0.13 uA less in deep sleep and shut-down out of the controller's 0.26 to 0.30 uA, less a clamp on the CLK term of PRE. That alone does not bring the deep-sleep bench under 0.75 uA in every case above. The split needs the synthesis, the SPICE netlist, the flow, the macro netlist, the retention bench's state flip-flop paths and the controller benches to change together, and it was not started.

In the run of `bash .ci/run` on commit b8361bc the shut-down bench gave 0.797 uA at fast with the write drivers on VDD, against 0.724 uA as first built, so holding the write bitlines high did not lower the shut-down current. The same run's retention bench gave 0.963 uA in deep sleep with the clock stopped low (locked leakage row, 2 uA).

## Controller split

The controller is now two modules, synthesised together and flattened after mapping. The power-down state (both sg13g2_sdfbbp_1 flip-flops, the request decode with the set and reset gates, and the gates of PG_EN, READY, ISO, SLEEP, SHUT and PRE) stays on VDD. The operation sequencing (the three operation latches, the operation decode, the A and B compare, RD_EN, WR_EN, EN_B, SAME and the NAND of CLK and the read latch that PRE takes) moved onto VDDP. The SPICE subcircuit has a VDDP port before VDD and VSS, and the cells whose instance name starts with `sequencer_` are tied to it. Of the 41 cells, 21 are on VDDP and 20 on VDD (19 gates and the tie cell).

Only one net crosses from VDDP into VDD, the read term of PRE. It enters an o21ai with ISO, so PRE is driven by the power-down term alone while ISO is high, whatever VDDP does. Every VDD net into the sequencer (CLK_G, RST_N, OP, PD_REQ, the state's active term, the latched A and B) meets gates only.

The first mapping of the sequencer took the read decode through three gates (nand3, nor2b, nand2b) and the flow bench gave -0.118 ns of setup slack at slow, on the path from the read latch through the isolation gate to PRE. With nor2b and nor2_2 kept out of the sequencer's mapping the decode is two gates, as before the split, and the slack is back at 0 ns.

| Run | Figure | Row |
|---|---|---|
| deep-sleep bench, clock low, pins low (first case, VDDP still draining) | 0.806 uA | 0.75 uA |
| deep-sleep bench, clock running, pins low | 0.779 uA | |
| deep-sleep bench, clock high, pins low | 0.714 uA | |
| deep-sleep bench, clock high, pins high | 0.775 uA | |
| deep-sleep bench, clock running, pins high | 0.761 uA | |
| deep-sleep bench, clock low, pins high | 0.749 uA | |
| deep-sleep bench, VDDP with pins high | 14.3 mV | 0.1 V |
| deep-sleep bench, lost bits | 0 | 0 |

These come from `signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0`, against 0.84 to 1.03 uA for the same cases in the first section. That run used the first sequencer mapping, and the later remap touched only VDDP cells. The row is still missed, by about 30 nA in the worst of the settled cases and by 56 nA in the first case.

The per-block deck (`signoff sim signoff/blazerow.toml leakage_deep --corner fast --samples 0`) was run with the controller given its VDDP port and the sequencer drawn through a group of its own on VDDP. The generator of that deck still instantiates the controller without VDDP, so this run was made from a local copy of it.

| Group (deep sleep, fast, 2.5 to 3 us) | Before | After |
|---|---|---|
| controller (VDD) | 280 nA | 143 nA |
| sequencer (VDDP, 0.10 V at 2.9 us) | | 18 nA |
| array with its power gate | 381 nA | 381 nA |
| input latches and latch control | 96 nA | 96 nA |
| replicas | 59 nA | 59 nA |
| write drivers | 43 nA | 43 nA |
| FOOT inverters | 12 nA | 12 nA |
| clock gate | 8 nA | 8 nA |
| precharge hold | 5 nA | 5 nA |

An operating-point run of the controller alone at fast, 85 C, in deep sleep puts about 36 nA in each state flip-flop and 0.4 to 5 nA in each of the 19 gates, so the two scan flip-flops are now half of the controller's figure.

The other rows checked on the split: the controller bench at typical gave 0 failures and 0 wrong or unknown outputs after reset. The flow bench gave 0 violations, 0 ns setup slack and 0.159 ns hold slack. The compute bench at typical (`signoff sim signoff/blazerow.toml compute --corner typical --samples 0`) gave 0 errors, access 1.386 ns at 27 C, 1.308 ns at -40 C and 1.480 ns at 85 C, margin 63.8 mV and VDDP 9.4 mV under VDD at SAE. The compute bench at slow, -40 C, the shut-down bench and the light-sleep bench were not run on the split.

Moving the A and B latches onto VDDP was looked at and not made. The input latch takes its pin on a pass-gate diffusion, so on VDDP it needs an input stage with a gate. A clocked-inverter input in the latch itself leaks more in the transparent state (3.7 and 2.7 nA against 3.1 and 1.3 nA for pin low and high, operating point at fast, 85 C), which on the 16 D latches on VDD would cancel the 10 to 25 nA that moving the 8 address latches saves. Closing the latches on ISO would cut latch control from 22 nA to 7 nA, but it needs an ISO port on latch control.
