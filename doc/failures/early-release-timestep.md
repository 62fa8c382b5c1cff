# Early release stopped on a time step too small

In the CI run of commit 16b78e2 the retention bench at slow, -40 C stopped in its early release, where PD_REQ falls 1 ns before a rising edge. ngspice gave up with "timestep too small" at 49.5 ns, 5.5 ns after the release and just before the clock's falling edge, naming the clock gate's enable node (xdut.xcg.enb). The late release of the same run, the same bench at slow, 85 C and at fast, and the light wake-up at -40 C all ran. Without the early release the bench prints no wake-up figures, so five rows had no value at that corner and the macro's sign-off failed.

The early release took its operating point from the late release's solution, given as a .nodeset, which saved about 200 gmin steps. The same bench at slow, -40 C had run with that start before the write-driver footer and the narrower latch outputs went in, so the stop is numerical and not a circuit fault. We ran the failing deck again by hand with three changes, one at a time, at slow, -40 C:

| Early-release deck | Result |
|---|---|
| as in the CI run | stops at 49.5 ns, the same node |
| largest step 100 ps instead of 200 ps | runs to the end (1186 points) |
| no .nodeset, its own operating point from gmin stepping | runs to the end (960 points) |

The early release now takes its own operating point again, as the late release does. That costs about two minutes a run at each corner but keeps the 200 ps step, which every wake-up deck shares with the compute bench. The guess from the late release and the function that read it are gone.
