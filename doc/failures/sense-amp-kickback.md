# NOR-mode amplifier failed on the two-cell line

In the first full compute at typical every column with both selected cells storing 0 gave OR = 1, NOR = 0 and XOR = 1. The levels were right: at SAE the two-cell line sat about 115 mV below REF_NOR. The amplifier had an input pair of 4/0.3 um, latch devices of 0.5 um length and a 2 um tail, with SAE rising in about 0.4 ns.

When SAE rises the input devices invert and draw their channel charge from the lines. With about 20 fF on a bitline and a comparable gate capacitance on its two amplifier inputs, this kickback took every line down by 0.3 to 0.6 V, and the wordlines kept discharging them. The inputs of the NOR amplifier ended near threshold, the input pair stopped conducting, and the latch stalled half way (about 0.65 V), so its output latch never set.

Fix: the latch devices are short (0.2 um), SAE's last driver is twice as strong, and two completion devices ground both latch sources two inverter delays after SAE. By then the input pair has set the decision, and the cross-coupled pair finishes on its own whatever the input level. The sensing bench and the compute bench show the two-cell case resolving at every corner that was run.
