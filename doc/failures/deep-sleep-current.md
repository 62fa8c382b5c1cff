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
