# Deep-sleep and shut-down currents above their rows

The first runs of the power-mode benches at fast, 85 C, on the cells with the header and the clamp switch, gave the figures below. Both currents are over their rows, while light sleep meets its 3 uA.

| Bench | Figure | Limit |
|---|---|---|
| deep_sleep | 0.965 uA, the highest with the clock low and the host pins low | 0.75 uA |
| retention | 0.906 uA (leakage row) | 2 uA |
| shutdown | 0.724 uA | 0.4 uA |
| light_sleep | 2.162 uA | 3 uA |

The deep-sleep case with the clock stopped low and pins low is the first of the hold and still falls as VDDP drains, so its figure is an upper bound. The later cases settle at 0.82 to 0.94 uA. These come from the hold of 2 us followed by five cases of 600 ns, before the first case grew to 3 us. The split by block has not been run yet (`make leakage`), so the cause is open.
