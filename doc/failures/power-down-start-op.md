# Power-down runs from an operating point

The power-down benches started every macro transient with uic, so each node without an .ic began at 0 V, the header turned on for a moment and VDDP charged to 0.4 to 0.7 V. The holds of 2 to 3 us that followed were mostly spent draining that back, and they did not get there. In the retention bench at slow, -40 C (`signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40 --samples 0`, commit dc68147), VDDP still read 394 mV and VGND 396 mV at the end of the 3 us hold, against 256 mV for VGND in the array's operating point, and the supply current was still falling (11.5 nA, then 10.0 nA in the two windows). At fast, 85 C, VDDP was at 36 mV and still halving every 500 ns.

The power-down transients now start from ngspice's operating point of the whole macro, without uic. The first time points have RST_N low and PD_REQ high, so the controller's flip-flops, the clock gate, the header's stages and the power gate all solve to their power-down levels. The array's levels are still held with .ic, and VDDP is held at 0 V in the wake-up runs of deep sleep and shut-down, so the release meets the largest wake-up charge.

## First attempt: .nodeset on the array

With .nodeset instead of .ic on the storage nodes, the operating point needed dynamic gmin stepping, and the solution it found had 128 cells on the wrong side, so the first compute after wake-up had 80 wrong outputs (`signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40 --samples 0`). Holding the array with .ic fixed it.

## Results

| Run | Hold | Minutes (one thread) | i_leak | VDDP at release | t_wake | margin | surge | t_vddp |
|---|---|---|---|---|---|---|---|---|
| retention, slow, -40 C, uic start | 3000 ns | 17.8 | 0.0100 uA | 394 mV | 22.837 ns | 68.1 mV | 2.762 mA | 3.318 ns |
| retention, slow, -40 C, operating point | 400 ns | 12.1 | 0.0022 uA | 0.0 mV | 22.835 ns | 68.15 mV | 3.031 mA | 3.901 ns |
| retention, fast, 85 C, uic start | 3000 ns | 17.6 | 0.9628 uA | 36 mV | 21.197 ns | 69.91 mV | 6.883 mA | 1.959 ns |
| retention, fast, 85 C, operating point | 400 ns | 13.6 | 0.9140 uA | 2.4 mV | 21.197 ns | 69.91 mV | 6.869 mA | 1.966 ns |

Both retention runs were `signoff sim signoff/blazerow.toml retention --corner C --at temp=T --samples 0`, one after the other on a machine shared with other runs. From the operating point the current at slow, -40 C was 2.36, 2.23 and 2.18 nA over 100 to 200, 200 to 300 and 300 to 400 ns, with VDDP at 0 and VGND at 255.7 mV throughout, so the 400 ns hold reaches the settled state that the 3 us hold from the uic start was still moving towards. At fast, 85 C the current from the operating point was 912 to 914 nA from 10 ns on, 5 % under the 3 us figure, which was still falling with VDDP at 36 mV. The longer VDDP settling and the higher surge are the cost of a fully drained VDDP, which the uic start never reached at -40 C.

## Where the time goes now

A run has two parts that cost about the same. The operating point takes about 2 minutes (about 370 Newton iterations in dynamic gmin stepping, measured on the wake-up deck at fast). The wake-up takes about 1500 time points for 43 ns, because the pace source's corner every 0.2 ns is a breakpoint, and ngspice cuts the step after every breakpoint to a tenth of the interval, so each 0.2 ns is taken in four or five steps (8 to 100 ps). Neither is fixed yet.
