# Shut-down read-back did not finish within an hour

The first shut-down bench ran the hold and the release with every row written and read back in one transient at fast, 85 C (2 us of shut-down, then 34 cycles of 10 ns with the step held to 0.2 ns). signoff stopped it at its 60-minute limit with no figure (`signoff sim signoff/blazerow.toml shutdown --corner fast --at temp=85 --samples 0`).

Fix: the bench is split. The shutdown bench holds 2 us and gives the current alone (6 minutes at fast). The shutdown_rows bench holds 0.5 us, releases and runs the 34 cycles, with a 90-minute limit. It has not been run yet, so its run time is an estimate of at least 55 minutes.
