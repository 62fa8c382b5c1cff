# Double-tail amplifier stalls when its inputs fall under threshold

The first double-tail amplifier had no completion devices, because they had cost offset in the review of its plan. It passed the offset bench at every corner, but the sensing bench at sf, -40 C gave wrong OR and XOR outputs on the column with both selected cells conducting, and the compute bench at slow, -40 C gave 36 wrong bits (compute at slow, commit 9a637d5). At slow, 1.32 V, -40 C the compute bench had 24 wrong bits and 3.73 ns access, and the model bench's transistor slice had three wrong outputs at slow and sf.

The cause is the NOR-mode amplifier on the n = 2 line. Its inputs are the lowest pair in the macro, about 0.6 and 0.75 V when SAE rises at slow, -40 C. The read wordlines stay on while SAE is high, and the kickback of SAE adds to the fall, so both inputs drop under threshold within a few hundred picoseconds. The input pair cuts off while its drains are still at about 0.8 and 1.0 V, above the release devices' threshold, so neither latch node is let go and the keeper holds the last result. The drain split is of the right sign. The offset bench holds its inputs still, so it never sees this.

The fix is a pair of completion devices, NMOS 0.3/0.13 um on each drain, gated by two inverters behind SAE whose second has a 0.15/1 um PMOS, so that they turn on about 0.3 ns after SAE at typical and slow. They pull both drains down alike, and the latch then decides from the split already there. With them the compute bench has no wrong bit at any corner, and passes at slow, 1.32 V, -40 C with 1.27 ns access (commit f64b399). The offset bench went from 5.34 to 6.46 mV sigma at typical. The new devices take their own mismatch draws in every sample, so part of that change is a different draw, and the model bench's sensitivity estimate, which draws nothing, moved only from 6.39 to 6.26 mV (AND mode) at typical.
