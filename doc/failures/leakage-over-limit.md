# Power-down leakage above the limit at the fast corner

After the sense amplifier gained its completion devices, the retention bench at fast (1.32 V, 85 C) measured 2.12 uA against the specification's 2 uA. The per-block leakage deck showed the 32 amplifiers taking 0.69 uA and the output logic 0.35 uA. Both stay on VDD through power-down, and every device that is off with the full supply across it leaks about 1.9 nA/um (NMOS) or 4.3 nA/um (PMOS) there.

Fix: the amplifier tail went from 2 to 1 um, the completion devices from 1 to 0.4 um, the latch-node buffers from 1/0.3 to 0.5/0.15 um and the output latch PMOS from 1 to 0.6 um. The pin drivers went from 0.8/0.4 to 0.5/0.3 um, which still drive 10 fF well inside the access budget. The retention bench at fast then measured 1.78 uA, with the amplifiers at 0.42 uA and the output logic at 0.29 uA in the leakage deck.

The first leakage measurement also read a still-settling current. It was taken 6 to 14 ns into the wake-up transient, where nodes that start from the initial conditions still charge through leakage paths. The retention bench now holds the macro in power-down for 3 us with the clock stopped and takes the mean of the last 0.5 us, after checking that it moved by less than 5 % or 10 nA from the 0.5 us before.
