# Power-down runs started from an upset state

The retention bench set VGND, the read lines and every cell's latch from the array's operating point with .ic and started the macro transient with uic. The first time points did not hold those values. In a deep-sleep hold at fast, 85 C, VGND read 0.53 V and VDDP 0.74 V at 0 ns against .ic values of 0.25 V and 0 V, and within 0.2 ns PG_EN pulsed to 1.3 V and pulled VGND down to 0.14 V, from where it climbed back over about a microsecond. The old wake-up runs started the same way, which is why their VGND began at 0.42 to 0.5 V. Every node without an .ic (the controller's gates, the internals of the header and the power gate) starts at 0 V under uic, and the first solution is not a power-down state. Setting each cell's own footer node as well (the extracted pieces of VGND, xc*_src) does not change this. A start without uic, from an operating point with the same .ic values, came up in the active state.

Fix: every power-down run now settles in the run itself. The macro holds in its mode from the start (3 us of deep sleep in the retention bench, 2 us in the deep-sleep and shut-down benches, 1 us of light sleep before the light-sleep wake-up), and only then is released, with the time step held to 0.2 ns through the wake-up. The retention bench takes its leakage windows from the hold of the late release.

Runs: the deep-sleep bench's hold at fast, 85 C, and a 4 ns rerun of its deck at 10 ps steps that saved the controller, header and power-gate nodes.

## Later: start from the operating point

The long holds described above are no longer used. The power-down transients start from ngspice's operating point of the macro with the power-down inputs applied (no uic), which the controller's reset now makes a power-down state, and the holds are 400 ns in the retention bench and for the first case of the deep-sleep bench. The power-down start from an operating point has its own note.
