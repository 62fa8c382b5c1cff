# Leakage hold stopped at slow, -40 C

The retention bench holds the macro in power-down for 3 us to measure its leakage, and let ngspice take steps of up to 20 ns there because nothing switches. After the drawn column went into the macro and the storage nodes were probed at the end of the hold, the run at slow, -40 C in CI stopped after about 15 ns with "timestep too small", on the latch-control node LAT and then on DWL. The same deck with steps held to 10 ps ran through the first 29 ns with every control node quiet at its rail, so nothing in the circuit moved there. Putting the SAE chain into its idle state with `.ic`, a looser abstol and vntol, more iterations per step, and the SAE chain as it was before its mend all failed the same way, as did a 5 ns and a 2 ns limit. A 1 ns limit and a 0.5 ns limit ran the whole hold. The cause inside ngspice was not found.

Fix: the leakage hold's largest step is 1 ns. It costs about four minutes of one thread for each retention run.

Later, with the power modes in, each wake-up of the retention bench follows its own 3 us hold in deep sleep, which brought the bench to 26 to 27 minutes of one thread at fast. We tried to shorten the holds by keeping 1 ns steps only for the first 200 ns of the run, where the uic start settles, and allowing up to 10 ns after that. At slow, -40 C the hold before the late release stopped at 892 ns with "timestep too small" on PG_EN (`signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40 --samples 0`, 4.5 minutes). Nothing switched there. VGND sat at 0.41 V and VDDP at 0.64 V, both drifting by under 1 mV per 100 ns, while the supply current crept from 0.17 uA at 200 ns to 0.25 uA at the stop, which looks like an artefact of the longer steps rather than the circuit. So the failure is not limited to the start, and the hold stays at 1 ns steps in every power-down bench.

## Linear solver

The runs above used ngspice's default Sparse 1.3 solver. The kit's ngspice is built with KLU, and `klu` in the sign-off options now selects it for every bench. On the first 25 ns of the typical compute deck (two runs side by side on an otherwise idle machine) KLU took 181 s against 225 s, with the same 663 time points and every saved node within 10 nV of the Sparse run. Device evaluation, not the matrix, takes most of each step, so the gain is about a fifth.

With KLU, the retention bench took 1053 s of one thread at fast, 85 C and 1071 s at slow, -40 C, every row met (`signoff sim signoff/blazerow.toml retention --corner fast --samples 0`, and `--corner slow --at temp=-40`), against 1493 s and 1570 s in the CI run of commit b8361bc with Sparse 1.3. The machine was less loaded in the KLU runs, so part of that gain is load.
