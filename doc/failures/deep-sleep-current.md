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
