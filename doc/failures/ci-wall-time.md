# CI over an hour

The whole CI run (`bash .ci/run`) took 88 minutes at commit b8361bc, against the 60 minutes it may take on 8 cores. The sign-off phase took 66 minutes and the planted faults 21 minutes after it.

## How the sign-off schedules its runs

The run folders of that CI run give each run's start and end (its first and last file). They show that the sign-off starts runs in the order of the [[spec]] rows, the rows of the included limits file first and then the project's own, each run at the first row that needs it, on eight slots. The order of the [[bench]] entries plays no part: the model runs, whose bench is near the end of the list, started right after the power run, and the decoder runs before the sensing runs. A list schedule of the recorded run times in that order gives 3965 s for the sign-off phase, against 3968 s measured. The faults all start once the last row has run, and the phase lasts as long as its longest fault: the deep-sleep run of foot_on_vddp (1277 s), the retention run of rwl_pullup_width (1254 s) and the five model runs of replica_and_ports, which went two at a time (917 s in all).

The power-mode rows came last among the own rows, so the deep-sleep run (1350 s) and the four shut-down read-backs (about 1100 s each) only started at 43 minutes and set the end of the phase.

## Fix

Every power-down run is shorter (see the note on power-down runs from an operating point). The own rows are now ordered by the length of their runs: the shut-down read-back, the deep-sleep rows, the decoder, then light wake-up, light sleep and shut-down current, then the rows whose runs the limits file has started already, and last the sensing rows, whose 70 short runs fill the end. The [[bench]] entries follow the same order, and each has a time-out of about twice its longest measured run. The benches that no row uses (power_read, power_compute, power_write, power_idle, standby, sa_noise and the three leakage decks) keep their old time-outs.

## Estimate

The estimate is the same list schedule, with the power-down runs measured on the new benches and every other run taken from the CI run of commit b8361bc. Those runs used Sparse 1.3, and KLU is now about a fifth faster, so the estimate is given with their times as recorded and scaled by 0.8. The faults phase is taken as its longest fault.

| Run | Seconds | Command (all with `--samples 0`) |
|---|---|---|
| deep_sleep, fast | 806 | `signoff sim signoff/blazerow.toml deep_sleep --corner fast` |
| deep_sleep on the foot_on_vddp copy, fast | 819 | the same, on the patched copy |
| shutdown_rows, fast, rows 0 to 3 (each of four) | 827 | `signoff sim signoff/blazerow.toml shutdown_rows --corner fast --at rows=0` |
| retention, slow, -40 C (also used for 85 C) | 681 | `signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40` |
| retention, fast | 540 | `signoff sim signoff/blazerow.toml retention --corner fast` |
| retention_0v9, fast (also used for slow) | 453 | `signoff sim signoff/blazerow.toml retention_0v9 --corner fast` |
| light_wake, slow, -40 C (also used for 85 C) | 471 | `signoff sim signoff/blazerow.toml light_wake --corner slow --at temp=-40` |
| light_sleep, fast | 507 | `signoff sim signoff/blazerow.toml light_sleep --corner fast` |
| shutdown, fast | 186 | `signoff sim signoff/blazerow.toml shutdown --corner fast` |

Each run had one thread, on a machine shared with up to five other ngspice runs, close to the load of a CI run. The retention run at fast also ran its -40 C and 85 C copies at the same time, so its figure is high.

| Other runs | Sign-off phase | Faults phase | CI, with a minute of build |
|---|---|---|---|
| as recorded (Sparse 1.3) | 49.5 min | 15.3 min | 66 min |
| scaled by 0.8 (KLU) | 42.9 min | 13.7 min | 58 min |

Only the scaled estimate is under the hour, and neither is a measured CI run. The sign-off phase is within half a minute of its bound, the work divided by eight slots, so a different row order gains nothing more. The seven compute runs (about 8150 s recorded) and the shut-down read-back (3300 s) are the largest parts of the work. The faults phase is set by the deep-sleep run on the foot_on_vddp copy, which needs its 2.8 us hold, and by the model runs of replica_and_ports.

## Measured

`bash .ci/run` in a fresh clone of commit 16b78e2, with the new order and time-outs and KLU, took 3551 s on 8 cores: 2542 s for the sign-off's spec check and 972 s for the faults, against the estimate of 58 minutes with the other runs scaled for KLU. The early release of the retention bench has since gone back to its own operating point (early-release time step note), which adds about two minutes to each of the three retention runs (retention_0v9 has no early release). With it, `bash .ci/run` in a fresh clone of commit 84d886c with a fresh venv took 3430 s on 8 cores: 2470 s for the spec check and 923 s for the faults. The run is under the hour by about three minutes, which leaves little room for a longer bench.
