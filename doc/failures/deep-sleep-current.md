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

## Write-driver footer and narrower latch outputs

After the split the per-block decks gave 0.779 uA in deep sleep and 0.541 uA in shut-down (`signoff sim signoff/blazerow.toml leakage_deep leakage_shut --corner fast --samples 0 -j 2 --out build/leakage`, commit 6f24dcc). Every change below was tried on single blocks or on those decks first. Where a figure is for a single block, it comes from a short ngspice deck of that block at ff, 1.32 V, 85 C with the kit's models as signoff loads them, run outside signoff.

### Write drivers

Between writes WEN is low, and in each driver the line whose data device is on has only its WEN device off, with the whole supply across it. That device alone leaked 1.45 nA, and 16 drivers 45.8 nA. Both pull-down stacks of a driver now end on a shared footer that is also gated by WEN, so that line sees two devices off in series. Three devices of 1.2 um pull as hard as the two of 0.8 um did: with 25 fF on each line and an ideal WEN step at ss, 85 C, the line falls to a tenth of VDD in 360 ps against 380 ps before. WEN now carries 57.6 um of NMOS gate instead of 25.6 um.

| Run (fast unless named) | Before | After |
|---|---|---|
| per-block deck, write drivers, deep sleep | 43.0 nA | 20.2 nA |
| per-block deck, write drivers, shut-down | 46.3 nA | 23.6 nA |
| per-block deck, total from VDD, deep sleep | 0.779 uA | 0.756 uA |
| per-block deck, total from VDD, shut-down | 0.541 uA | 0.518 uA |
| compute bench at slow, 85 C: errors, access, margin | | 0, 2.387 ns, 57.3 mV |

The compute run is `signoff sim signoff/blazerow.toml compute --corner slow --at temp=85 --samples 0`, against 2.389 ns of access in the run of commit b8361bc. Its writes flip every bit of the rows they write, so a slower write shows there as wrong outputs.

### Input latch output

With a pin low the latch's Q is low, and its output PMOS is off with the whole supply across it. At 0.45 um it was a large part of the latch's 3.09 nA (pin high 1.46 nA). It is now 0.3 um, which gives 2.41 nA with the pin low and leaves the pin-high figure as it was. Q falls as before and rises about half again as slowly, still well inside the 1 ns setup time.

| Run (fast unless named) | Before | After |
|---|---|---|
| per-block deck, input latches and latch control, deep sleep | 96.5 nA | 80.1 nA |
| compute bench at slow, 85 C: errors, access, margin | 0, 2.387 ns, 57.3 mV | 0, 2.387 ns, 57.4 mV |
| decoder bench at slow: errors, wordline rise | | 0, 626.5 ps |

With a pin high, D is high at every write driver and the data inverter's PMOS is off instead. At 0.2 um it leaked 1.00 nA, and at 0.15 um 0.71 nA, so it is now 0.15 um. DB only has to rise before WEN does, well after the input latches close. With it the compute bench at slow, 85 C gave 0 errors, 2.389 ns of access and 57.3 mV of margin.

The compute bench at slow, -40 C (`signoff sim signoff/blazerow.toml compute --corner slow --at temp=-40 --samples 0`), with the write-driver footer and the narrower latch output but before the data inverter, gave 0 errors, 2.336 ns of access and 68.1 mV of margin, against 2.338 ns in the run of commit b8361bc.

### Tried and not made

A longer pull-down in the write driver leaks more, not less, as the reverse short-channel effect of this kit makes longer devices leak more. An off 0.8 um NMOS with 1.32 V across it leaked 1.45 nA at L = 0.13 um, 3.36 nA at 0.18 um and 6.32 nA at 0.25 um. Two of them in series leaked 0.32 nA.

Holding both data devices of every driver off on ISO (two NOR2 per driver) gave 49.7 nA for 16 drivers against 45.8 nA, because the NOR2 pull-ups are themselves single devices off. A footer on PG_EN under all 16 drivers leaked 17.0 nA at 4 um and 20.4 nA at 8 um, but it adds 13 to 16 um of gate to PG_EN, which a single o21ai_1 drives and which must turn the power gate and the clock gate on at release.

Closing the input latches on ISO would take latch control from 22.2 nA to a few nA, but a closed latch leaks more than an open one whenever its pin differs from what it holds: 4.73 nA against 1.46 nA for a pin that went high after a low was stored, and 3.50 nA against 3.09 nA with both low. The deep-sleep bench raises and lowers the pins while the macro sleeps, so the latches stay open.

The replica lines float down to about 2 mV in every power-down, so their precharge devices carry the full supply and set the group's current (14.7 nA per group, of which 4.8 nA comes from other paths). Smaller or stacked precharge devices cut it to 6.2 to 9.8 nA per group and still restore a fully discharged line within 1.4 ns at slow, but they move the reference. One nanosecond after DWL rises at typical the AND line read 716 mV as built, 694 mV with one 0.5 um device, 706 mV with two 0.5 um devices in series and 741 mV with two 1 um devices in series. Any of these would need the replica's capacitor trimmed again and the sensing and model benches run, which was not done. A PMOS of 2 um on ISO between VDD and each group's supply cuts the group to 2.9 nA, since the precharge devices then sit with their gates above their sources. It moves the AND line by 5.6 mV, or by 1.0 mV with 100 fF on the switched supply. That needs a new port on the replica or on the dummy wordline block, and so changes to the sensing, model and retention benches and to the leakage decks' groups, so it was left for a later step. At about 47 nA it is the largest cut still open.

A 0.5 um diode clamp instead of 1 um raised VGND from 250 mV to 280 mV but took the array only from 380.6 nA to 373.1 nA on a 600 ns copy of the per-block deck, because most of the array's current is the cells' pull-up PMOS, which the clamp level hardly touches. It was not made, so retention_0v9 was not run.

In the controller the two state flip-flops leak 36.5 and 36.2 nA and the 18 gates 0.4 to 5.0 nA each, 60 nA together (deep sleep, operating point of the controller alone). The kit's other sequential cells leak less in the same state: sg13g2_dfrbp_1 22 to 31 nA, sg13g2_dfrbpq_1 21 to 26 nA, sg13g2_dllrq_1 21 nA and sg13g2_dlhq_1 15 to 16 nA, against 37 to 38 nA for sg13g2_sdfbbp_1. None of them has both an asynchronous set and reset, which a state bit needs to follow PD_REQ and PD_MODE during reset, and a latch pair per bit would take the controller to seven sequential cells. Mapping the state part for area instead of delay gave 13 gates instead of 18 but 139 nA instead of 133 nA in deep sleep, since its and2 cells leak 9 nA each. Tying the scan data input high saves 2 nA per flip-flop in deep sleep and costs 0.6 nA in shut-down. None of these was made.

A FOOT inverter with a 0.15 um pull-down leaks 0.58 nA, the same as with 0.3 um, because narrow devices in this kit leak as much as wider ones.

### Where the currents stand

| Run (fast, 1.32 V, 85 C) | After the split | Write-driver footer | and latch output | and data inverter | Row |
|---|---|---|---|---|---|
| deep-sleep bench, clock low, pins low | | 0.7578 uA | 0.7415 uA | 0.7414 uA | |
| deep-sleep bench, clock running, pins low | | 0.7481 uA | 0.7328 uA | 0.7328 uA | |
| deep-sleep bench, clock high, pins low | | 0.6824 uA | 0.6702 uA | 0.6701 uA | |
| deep-sleep bench, clock high, pins high | | 0.7524 uA | 0.7505 uA | 0.7458 uA | |
| deep-sleep bench, clock running, pins high | | 0.7370 uA | 0.7366 uA | 0.7319 uA | |
| deep-sleep bench, clock low, pins high | | 0.7258 uA | 0.7254 uA | 0.7207 uA | |
| deep-sleep bench, worst case | | 0.7578 uA | 0.7505 uA | 0.7458 uA | 0.75 uA |
| deep-sleep bench, lost bits | | 0 | 0 | 0 | 0 |
| deep-sleep bench, VDDP with pins high | | 12.9 mV | 12.9 mV | 12.9 mV | 0.1 V |
| shut-down bench | | 0.511 uA | 0.4946 uA | 0.4946 uA | 0.4 uA |
| per-block deck, deep sleep | 0.779 uA | 0.756 uA | | 0.740 uA | |
| per-block deck, shut-down | 0.541 uA | 0.518 uA | | 0.502 uA | |

The bench runs are `signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0` and the same with shutdown, one for each column, and the per-block decks are those named at the top of this section. No deep-sleep or shut-down bench was run on the tree after the split alone. The deep-sleep row is met by 4 nA, and its worst case is now the clock held high with the pins high, the case that follows the pins' rising edge. In a copy of the per-block deck with the write-driver footer and with every pin and the clock raised at 100 ns, the total read 0.736 uA 300 to 400 ns after the edge against 0.722 uA with them high from the start, and most of the difference was in the header's group (62.6 nA, then 56.3 nA, against 46.9 nA). The bench takes the still-falling figure of its 400 ns case as an upper bound, so the settled current of that case is lower. Shut-down still misses its row by about 95 nA. There the controller (137 nA), the array on its floating VGND (132 nA), the latches, the replicas and the header make up most of it, and the replica header above is the one cut of that size still open.
