# Leakage hold stopped at slow, -40 C

The retention bench holds the macro in power-down for 3 us to measure its leakage, and let ngspice take steps of up to 20 ns there because nothing switches. After the drawn column went into the macro and the storage nodes were probed at the end of the hold, the run at slow, -40 C in CI stopped after about 15 ns with "timestep too small", on the latch-control node LAT and then on DWL. The same deck with steps held to 10 ps ran through the first 29 ns with every control node quiet at its rail, so nothing in the circuit moved there. Putting the SAE chain into its idle state with `.ic`, a looser abstol and vntol, more iterations per step, and the SAE chain as it was before its mend all failed the same way, as did a 5 ns and a 2 ns limit. A 1 ns limit and a 0.5 ns limit ran the whole hold. The cause inside ngspice was not found.

Fix: the leakage hold's largest step is 1 ns. It costs about four minutes of one thread for each retention run.
