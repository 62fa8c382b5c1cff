# Sense amplifier offset above the specification's limit

The offset bench runs one amplifier with 10 fF and 10 kOhm on each input, sweeps INP past INN at the AND-mode level (about 1.10 V) and the NOR-mode level (about 0.87 V), and reports the larger of the two offsets. Over 30 fixed-seed mismatch samples at typical, every variant below missed the specification's 8 mV sigma. The offset at the AND-mode level is about 1.5 times that at the NOR-mode level. We think this is because the input pair runs deeper in strong inversion there.

Runs with mismatch on only part of the amplifier (input pair 6/0.2 um, latch NMOS 1.5/0.2 um, tail 1 um) split the 10.8 mV as follows.

| Devices with mismatch | Sigma (mV) |
|---|---|
| input pair only | 5.3 |
| latch NMOS only | 8.0 |
| latch PMOS only | 0.9 |
| completion devices only | 0.9 |
| all but the input pair | 8.1 |

The latch NMOS dominate. Their threshold and length mismatch sets the current that discharges the latch nodes, and the input pair's gain before the latch takes over is small. The latch pair's own threshold mismatch is about 10 mV sigma, so a gain of about 1.3 would explain the 8.0 mV.

| Variant (change from the row above it or from the base) | Sigma (mV) |
|---|---|
| base: input 6/0.2, tail 2 um, latch NMOS 1.5/0.2, PMOS 1/0.2, completion delay inverter loaded with 1 fF | 12.1 |
| tail 1 um, completion delay loaded with 3 fF | 10.8 |
| same with latch devices of 0.4 um length | 10.7 |
| same as 10.8 with input 6/0.4 | 13.2 |
| same as 10.8 with tail 0.5 um | 12.6 |
| tail 0.3 um, completion later still | 13.9 |
| tail 0.5 um, latch NMOS 2/0.3, PMOS 1/0.3 | 11.4 |
| latch NMOS 4/0.13 | 13.3 |
| input 8/0.2, latch NMOS 3/0.13 | 11.8 |
| 10.8 variant with smaller output buffers for leakage (the design as built) | 11.2 |
| as built with 3 fF on each latch node | 10.8 |
| as built with 6 fF on each latch node and 5 fF on the completion delay | 10.8 |
| as built with tail 0.5 um and completion delay loaded with 12 fF | 10.3 |
| as built with tail 0.5 um and no completion devices | 9.9 |

None of these moves the figure much, so sizing alone will not reach 8 mV at the AND-mode level. Without the completion devices the figure improves by about 1 mV, but the two-cell case then fails at slow, so they stay. The row stays in signoff/pending with the best figure. Raising the gain before the latch (a larger trigger voltage for the latch NMOS, or a second integration stage) is the next step.

The column model's bench later gave a second estimate, from threshold sensitivities of every device with the amplifier driven by the macro's own SAE chain into 32 amplifiers (model bench in the sign-off run of commit 04e7f28). It puts the AND-mode sigma at 14.7 mV at typical and 22.1 mV at sf, -40 C, against 7.1 and 7.7 mV in NOR mode. The latch NMOS carry a sensitivity of about 1.4 there against 1.0 for the input pair. The offset bench drives SAE from one inverter into 10 fF, which is much faster, so we read its 11.2 mV as optimistic for the amplifier in the macro. A new amplifier must therefore be judged with the macro's SAE edge as well as on the offset bench.

## Fix: a double-tail latch

The StrongARM was replaced by a double-tail latch-type amplifier (Schinkel et al., ISSCC 2007). The input pair integrates into its own drains on a clocked tail, and a separate latch on a PMOS tail is let go by release devices whose gates are those drains. The drains fall a long way before the latch regenerates, so the latch's own mismatch is divided by a larger gain. The input pair is the StrongARM's, so the lines see the same capacitance and kickback.

The variants below were run on the offset bench with the same 30 seeds at typical. The leakage column is one amplifier's supply current at fast (ff, 1.32 V, 85 C) with SAE low and both inputs at VDD, from an operating point outside sign-off. The StrongARM draws 14.9 nA there, and the macro has 32 amplifiers and 0.15 uA of headroom under its 2 uA row.

| Variant | Offset sigma (mV) | Leakage (nA) | Result |
|---|---|---|---|
| plan sizes: release 3/0.5, latch tail 1/0.2, completion as in the StrongARM, NAND output latch | not measured | | low-level ±30 mV decided wrong in 2 samples |
| same without completion devices | 6.49 | | ±40 mV at VDD - 0.55 V unresolved in the half period at slow, sf and fs |
| completion later (12 fF on its delay node) | not measured | | 4 samples put a strobe more than 3 mV off its step |
| release 1.5/0.4, drain reset 0.8 um, stronger buffers | 9.18 | | |
| release 3/0.5, latch tail 2/0.13, outputs driven straight from the latch nodes | 5.34 | 33.6 | leakage far over budget |
| release 1/0.4, latch tail 1.5/0.2, output PMOS 0.5 um | not measured | 17.2 | offset sweep flipped three times (the last result coupled back) |
| outputs from a second buffer stage | 10.40 | 20.4 | |
| same, release 2/0.5 | 6.56 | 26.1 | |
| same, release 3/0.5 | 5.58 | 30.9 | |
| release 1/0.4, input tail 1/0.3 | 7.16 | 28.1 | longer NMOS leak more on this kit |
| release 2/0.5, no completion devices | 6.82 | 20.9 | |
| release 1.5/0.4, no completion devices | 7.48 | 17.0 | |
| same, input tail 0.5/0.13 | 5.34 | 16.1 | |
| same, input tail 0.3/0.13 | 5.26 | 15.7 | slower at every level |
| input tail 0.5/0.13, faster second buffers and pull-downs | 5.34 | 17.95 | stalled in the macro at slow and sf, -40 C (double-tail stall note) |
| same with completion devices about 0.3 ns after SAE and smaller output PMOS (as built) | 6.46 | 16.9 | |

Two levers mattered. The release devices' threshold mismatch is the largest term after the input pair, but their gates sit at VDD through power-down and tunnel about 5 nA per um2 at fast, so their area is capped by the leakage row. A narrow input tail limits the current, so the tail node rises and the pair works at a higher gm/ID for longer before release. That brought 7.5 mV down to 5.3 mV without adding any leaking area. The completion devices were first left out, because early ones pull both drains down in the middle of the integration and undo that gain. The macro then showed that the amplifier stalls when its inputs fall under threshold after SAE, so they came back about 0.3 ns after SAE, late enough that a normal decision has been released by then.

The amplifier as built gives 6.46 mV on the offset bench (typical, 30 samples, sign-off run of commit f7f7e00), against the specification's 8 mV. The model bench's threshold-sensitivity estimate with the macro's own SAE chain into 32 amplifiers gives 6.26 mV (AND mode) and 5.44 mV (NOR mode) at typical and at most 9.19 mV at any corner (AND mode, fast), against 14.7 and 7.1 mV at typical and 22.1 mV at sf for the StrongARM. The row is met and has left signoff/pending.
