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

## The other power-down benches on this start

The controller was split after these runs, so that its operation latches sit on VDDP. The remaining power-down benches were then run once each on the operating-point start and the split controller, with the bench code of commit 6f24dcc, one thread each, two at a time on a machine shared with other runs.

| Bench | Command | Figures | Minutes |
|---|---|---|---|
| deep_sleep | `signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0` | i_deep 0.7805 uA (clock low, pins low), vddp_pins_high 12.9 mV, vddp_pins_low 7.2 mV, lost_bits 0 | 19.2 |
| shutdown | `signoff sim signoff/blazerow.toml shutdown --corner fast --samples 0` | i_shut 0.5337 uA, vgnd_shut 1016 mV | 6.8 |
| shutdown_rows | `signoff sim signoff/blazerow.toml shutdown_rows --corner fast --at rows=0 --samples 0` | errors 0 | 20.2 |
| light_sleep | `signoff sim signoff/blazerow.toml light_sleep --corner fast --samples 0` | i_light 2.2385 uA, lost_bits 0 | 14.0 |
| light_wake | `signoff sim signoff/blazerow.toml light_wake --corner slow --at temp=-40 --samples 0` | t_wake 22.659 ns, wake_margin 68.44 mV, i_wake_peak 1.290 mA, lost_bits 0, wake_errors 0 | 8.9 |

The retention bench at slow, 85 C, and retention_0v9 were not run with this code, only with the shorter benches below.

No bench broke on the new start. The deep-sleep and shut-down currents are over their rows (0.75 and 0.4 uA) from this start as they were from the uic start (0.965 and 0.797 uA in the CI run of commit b8361bc). Every hold figure was settled well inside its test. At fast the deep-sleep current moved by less than 0.3 % over the last 200 ns of each still case, and the shut-down current by 0.1 % from 300 ns to 2 us.

## A held FOOT hid the FOOT fault

The planted fault that puts the row-0 driver on VDDP (tests/faults/foot_on_vddp.patch) must be caught by the retained-bits row of the deep-sleep bench. On the patched copy the bench reported no lost bits (`signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0`, 18.5 minutes), where the CI run of commit b8361bc had found 8. The start still held every FOOT net at the supply with .ic, a leftover from the uic start. Through the operating point the held FOOT0 fed its driver's pull-up backwards and lifted VDDP to 0.90 V, so the footers of row 0 stayed on and VDDP then drained only slowly (to 0.35 V after 2.4 us). The current and VDDP rows failed there (34.6 uA, 508 mV), but the fault entry names the retained-bits row.

Fix: the FOOT nets are left to their drivers. In the design the FOOT inverters sit on VDD and solve to the supply, so the operating point is unchanged (every node within 10 uV). On the patched copy FOOT0 now starts at 3 mV and the cells of row 0 lose their ground. They decay slowly from the settled start, though. The weakest cell still held 0.56 V of its 1.07 V swing after 2 us, against the bench's limit of half the swing, so a hold of 2 us let the fault through (`signoff sim signoff/blazerow.toml deep_sleep --corner fast --samples 0` on the patched copy, 11 minutes, no lost bits). The deep-sleep hold is now 2.8 us, and on the patched copy the same command reports 8 lost bits in 13.7 minutes, the weakest cell of row 0 at 0.40 V against a limit of 0.54 V.

## Shorter runs

Three changes cut the run time of every power-down bench.

The operating point. Plain Newton iteration from the start fails after its 100 tries, and dynamic gmin stepping then takes about 200 more. Each of these iterations takes about 0.35 s, because every device is evaluated. On the shut-down wake-up deck at fast, ngspice took 123 s in all, of which about 25 s go to reading and expanding the netlist. With `.option noopiter` it took 85 s, with source stepping alone (`.option noopiter gminsteps=0`, 92 iterations) 56 s, and from a .nodeset of every node 35 s (11 iterations). Every node agreed within 10 uV. Source stepping alone failed on the light-sleep wake-up deck at slow, -40 C, and ngspice then fell back to a transient from zero. At fast it also left the deep-sleep current 0.3 % higher and VGND drifting, so the decks now take `noopiter` alone, and a run fails if the stepping fails, so the fallback never picks a start. The early release of the retention bench starts from the same operating point as the late one and takes the late run's solution from its log as .nodeset.

The wake-up step. The pace source is gone, and the wake-up decks run with a largest step of 0.2 ns, as the compute bench does. The 43 ns of a deep-sleep wake-up at fast now take about 830 time points instead of about 1500, and the ten cycles of a shut-down read-back about 2850 instead of about 4750.

The holds. From the settled start the holds only have to show that nothing moves:

| Bench | Hold before | Hold now | Windows now |
|---|---|---|---|
| retention, late release | 400 ns | 200 ns | 100 to 150 ns and 150 to 200 ns |
| retention, early release | 400 ns | 20 ns | none |
| light_wake | 1000 ns | 20 ns | none |
| shutdown_rows | 500 ns | 20 ns | none |
| shutdown | 2000 ns | 400 ns | 200 to 300 ns and 300 to 400 ns |
| light_sleep | 1500 ns still, 400 ns running | 20 ns still, 200 ns running | last two quarters of the running part |
| deep_sleep | six cases of 400 ns | still cases 600 ns, running cases 200 ns | last two quarters of each case |

The 20 ns only has to cover the reset at the start. Every clock edge costs about a dozen time points, so the running cases are the dear part of the deep-sleep and light-sleep holds.

The shorter benches give the same verdicts and figures within their settling tests. Each run was one thread, two at a time on the shared machine, with `--samples 0`:

| Bench | Command | Figures | Minutes |
|---|---|---|---|
| deep_sleep | `signoff sim signoff/blazerow.toml deep_sleep --corner fast` | i_deep 0.7797 uA, vddp_pins_high 10.1 mV, vddp_pins_low 7.1 mV, lost_bits 0 | 13.4 |
| deep_sleep, foot_on_vddp copy | the same | lost_bits 8 | 13.7 |
| shutdown | `signoff sim signoff/blazerow.toml shutdown --corner fast` | i_shut 0.5352 uA | 3.1 |
| shutdown_rows | `signoff sim signoff/blazerow.toml shutdown_rows --corner fast --at rows=0` | errors 0 | 13.8 |
| light_sleep | `signoff sim signoff/blazerow.toml light_sleep --corner fast` | i_light 2.2421 uA, lost_bits 0 | 8.5 |
| light_wake | `signoff sim signoff/blazerow.toml light_wake --corner slow --at temp=-40` | t_wake 22.887 ns, wake_margin 68.75 mV, i_wake_peak 1.291 mA, lost_bits 0, wake_errors 0 | 7.9 |
| retention | `signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40` | i_leak 0.0022 uA, t_wake 22.832 ns, wake_margin 68.43 mV, i_wake_peak 3.032 mA, t_vddp 4.040 ns, lost_bits 0 | 11.4 |
| retention | `signoff sim signoff/blazerow.toml retention --corner fast` | i_leak 0.7823 uA, t_wake 21.197 ns, wake_margin 68.82 mV, i_wake_peak 7.067 mA, t_vddp 2.032 ns, lost_bits 0 | 9.7 |
| retention_0v9 | `signoff sim signoff/blazerow.toml retention_0v9 --corner fast` | t_wake 21.197 ns, wake_margin 69.18 mV, i_wake_peak 6.689 mA, lost_bits 0 | 7.6 |
| retention | `signoff sim signoff/blazerow.toml retention --corner slow --at temp=85` | i_leak 0.0125 uA, t_wake 22.884 ns, wake_margin 57.12 mV, i_wake_peak 3.282 mA, t_vddp 4.094 ns, lost_bits 0 | 10.9 |

The shut-down read-back and the retention run at fast were made before the decks went back from source stepping to gmin stepping, and the fast retention run also ran its -40 C and 85 C copies beside it, so its time is high. The currents moved by 0.3 % or less. The light wake-up time moved from 22.659 to 22.887 ns, about the size of one step, and VDDP settling at slow, -40 C from 3.901 ns (before the controller split) to 4.040 ns, against a limit of 5 ns. The operating point still seems to take most of a light-sleep run. The light wake-up at slow, -40 C took 7.9 minutes for 947 time points, which take about 3 minutes elsewhere, but its operating point was not timed on its own.
