# Shut-down read-back did not finish within an hour

The first shut-down bench ran the hold and the release with every row written and read back in one transient at fast, 85 C (2 us of shut-down, then 34 cycles of 10 ns with the step held to 0.2 ns). signoff stopped it at its 60-minute limit with no figure (`signoff sim signoff/blazerow.toml shutdown --corner fast --at temp=85 --samples 0`).

The bench was then split. The shutdown bench holds 2 us and gives the current alone (6 minutes at fast). The shutdown_rows bench held 0.5 us, released and ran the 34 cycles, with a 90-minute limit, which was still more than the CI's hour allows for any one run.

Fix: the write and read-back are spread over four runs of the shutdown_errors row (`at = {rows = [0, 4, 8, 12]}`). Each run has its own shut-down of 0.5 us and its own release, then writes its block of four rows and reads each back, ten cycles in all. An even row holds its own number in every nibble and the next row the complement, so every column stores both values in each run and no two of the 16 words are the same.

| Rows | Words | Errors | Minutes |
|---|---|---|---|
| 0 to 3 | 0000, FFFF, 2222, DDDD | 0 | 22.8 |
| 4 to 7 | 4444, BBBB, 6666, 9999 | 0 | 23.6 |
| 8 to 11 | 8888, 7777, AAAA, 5555 | 0 | 21.9 |
| 12 to 15 | CCCC, 3333, EEEE, 1111 | 0 | 22.3 |

Runs: `signoff sim signoff/blazerow.toml shutdown_rows --corner fast --at rows=R --samples 0`, one thread each, on a machine loaded to all eight cores. Blocks of four rows still take 22 to 24 minutes, against the 15 that CI can give one run.
