# Per-block leakage decks did not settle

The per-block decks started every run with `uic` from VDDP at 0 V, VGND at the clamp level and every cell set by `.ic`. As the wake-up start-state note describes, a `uic` start does not hold the power-down state. The header's gates and the controller's nodes start at 0 V, so the header is on for the first nanoseconds and VDDP is charged before SLEEP turns it off. With a few nA of periphery leakage against the whole VDDP capacitance, VDDP then drains over far more than the decks' 3 us. At fast, 85 C, VDDP was still at 0.145 V at 2.9 us in deep sleep and 0.148 V in shut-down, the header's figure fell from 318 nA to 160 nA between the two windows, and the sense amplifiers read -19 nA as their nodes gave charge back to VDDP. `make leakage-plot` refused the negative figure.

Fix: the decks no longer use `uic`. The transient starts from an operating point taken in the mode, with RST_N low and PD_REQ high, so the controller's state flip-flops and operation latches are set by their asynchronous inputs and the header, clamps and power gate follow from the controller's outputs. The high side of every cell and the clock gate's enable latch are forced by `.ic` while the operating point is taken and released at the start of the transient. VDDP, VGND and the read lines are left to the operating point, which puts VDDP at 3.5 mV in deep sleep and shut-down. Every group's two windows now agree to five digits in deep and light sleep, and within 3.4% in shut-down. `make leakage-plot` now also refuses a group whose windows differ by more than 5% and 1 nA.

The first light-sleep run of the new decks gave 1.83 mA from VDDP, with 0.82 mA in the sense amplifiers and 1.0 mA in the output logic. With VDDP up and SAE low, each amplifier's outputs and each output logic's SAME latch are held only by keepers, and the operating point left them at their metastable points, where both halves of every keeper conduct. The transient kept that solution through 3 us. Forcing NAND, OR and the SAME latch's SLB node of every column high while the operating point is taken brought light sleep to 2.211 uA, within 2% of the light-sleep bench.

Runs: `signoff sim signoff/blazerow.toml leakage_deep leakage_light leakage_shut --corner fast --samples 0 -j 3 --out build/leakage` on the old decks (commit 8d87079), then each new deck alone at fast, and `make leakage` on the new decks.
