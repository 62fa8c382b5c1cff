# Runs at the crossings of the specification's ranges

The corners in signoff/blazerow.limits.toml pair each process with one supply and one temperature. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at these crossings, outside CI, with the SAE chain mended (sensing drop note) and the drawn column extracted in every bench:

- slow process at 1.32 V and -40 C
- fast process at 1.08 V and 85 C
- sf at 85 C and fs at -40 C, the memory corners at their other temperature end

The design uses no kit resistor or capacitor. Every capacitor in cells/ is an estimated wire load and the column's come from extraction, so there is no crossing of passives against transistors to run.

The sensing bench holds one replica group, its four columns with n = 0, 1, 1 and 2 conducting cells, the dummy wordline, the SAE chain, all 32 amplifiers, the output logic of the four columns and two row drivers. dv1 is the one-cell drop at the amplifier inputs at SAE, closest is the smallest distance of a line from its reference, and errors counts wrong AND, OR and XOR outputs. The offset bench runs one amplifier without mismatch, so its figure is the systematic offset only, resolved to half the step between its strobes (0.8 to 1.7 mV). It also gives the time the amplifier takes to decide 40 mV with its reference held 0.55 V below VDD. The leakage deck puts every block of the macro in its power-down state. The retention bench runs the whole macro through power-down and wake-up. The decoder bench steps both decoders and the 16 row drivers through every address. The compute bench, the only one that runs the write drivers and the output pins, was run there too, although it is the longest.

| Bench | Crossing | Figures | Command |
|---|---|---|---|
| sensing | slow, 1.32 V, -40 C | dv1 260.0 mV, closest 123.7 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner slow --at temp=-40 --at vdd=1.32` |
| sensing | fast, 1.08 V, 85 C | dv1 206.6 mV, closest 83.8 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner fast --at temp=85 --at vdd=1.08` |
| sensing | sf, 85 C | dv1 196.3 mV, closest 84.3 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner sf --at temp=85` |
| sensing | fs, -40 C | dv1 260.6 mV, closest 117.9 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner fs --at temp=-40` |
| offset | slow, 1.32 V, -40 C | offset -0.56 mV, 40 mV decided in 489 ps | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner slow --at temp=-40 --at vdd=1.32` |
| offset | fast, 1.08 V, 85 C | offset -0.58 mV, 40 mV decided in 622 ps | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner fast --at temp=85 --at vdd=1.08` |
| offset | sf, 85 C | offset +1.11 mV, 40 mV decided in 753 ps | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner sf --at temp=85` |
| offset | fs, -40 C | offset +0.32 mV, 40 mV decided in 761 ps | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner fs --at temp=-40` |
| decoder | slow, 1.32 V, -40 C | errors 0, slowest wordline rise 304 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner slow --at temp=-40 --at vdd=1.32` |
| decoder | fast, 1.08 V, 85 C | errors 0, slowest wordline rise 346 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner fast --at temp=85 --at vdd=1.08` |
| decoder | sf, 85 C | errors 0, slowest wordline rise 397 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner sf --at temp=85` |
| decoder | fs, -40 C | errors 0, slowest wordline rise 414 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner fs --at temp=-40` |
| leakage | slow, 1.32 V, -40 C | total 0.016 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner slow --at temp=-40 --at vdd=1.32` |
| leakage | fast, 1.08 V, 85 C | total 1.46 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner fast --at temp=85 --at vdd=1.08` |
| leakage | sf, 85 C | total 0.39 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner sf --at temp=85` |
| leakage | fs, -40 C | total 0.039 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner fs --at temp=-40` |
| retention | slow, 1.32 V, -40 C | t_wake 21.4 ns, lost bits 0, i_leak 0.022 uA, VGND 290 mV (commit f64b399) | `signoff sim -j 1 signoff/blazerow.toml retention --corner slow --at temp=-40 --at vdd=1.32` |
| retention | fast, 1.08 V, 85 C | t_wake 21.6 ns, lost bits 0, i_leak 1.47 uA, VGND 242 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner fast --at temp=85 --at vdd=1.08` |
| retention | sf, 85 C | t_wake 22.1 ns, lost bits 0, i_leak 0.41 uA, VGND 274 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner sf --at temp=85` |
| retention | fs, -40 C | not rerun (StrongARM amplifier: t_wake 21.6 ns, lost bits 0, i_leak 0.026 uA, VGND 199 mV) | `signoff sim -j 1 signoff/blazerow.toml retention --corner fs --at temp=-40` |
| compute | slow, 1.32 V, -40 C | errors 0, access 1.27 ns, margin 73.5 mV, dv1 265 to 273 mV (commit f64b399) | `signoff sim -j 1 signoff/blazerow.toml compute --corner slow --at temp=-40 --at vdd=1.32` |
| compute | fast, 1.08 V, 85 C | not rerun (StrongARM amplifier: errors 0, access 1.23 ns, margin 46.6 mV, dv1 212 to 220 mV) | `signoff sim -j 1 signoff/blazerow.toml compute --corner fast --at temp=85 --at vdd=1.08` |
| compute | sf, 85 C | errors 0, access 1.87 ns, margin 49.3 mV, dv1 200 to 206 mV | `signoff sim -j 1 signoff/blazerow.toml compute --corner sf --at temp=85` |
| compute | fs, -40 C | not rerun (StrongARM amplifier: errors 0, access 1.41 ns, margin 61.8 mV, dv1 253 to 259 mV) | `signoff sim -j 1 signoff/blazerow.toml compute --corner fs --at temp=-40` |

The figures are from runs with the double-tail amplifier, each by the command in its row with `--out build/crossings/BENCH-CORNER` added. Most were run at commit 9a637d5, before the amplifier had its completion devices and its smaller output PMOS. The retention and compute rows at slow, 1.32 V, -40 C failed there and were run again at commit f64b399, whose amplifier is the one built. The other rows were not run again with it. The completion devices act only after SAE, so the levels at SAE and the decoder rows are those of the amplifier as built, while the leakage figures of those rows are from an amplifier that leaked about 1 nA more at fast (16.9 nA against 17.95 nA, single-amplifier operating point). The rows marked not rerun keep the figures of the StrongARM amplifier.

The sensing rows in signoff/blazerow.toml hold dv1, the closest level and the wrong outputs at every corner at both temperature ends, and the decoder row holds its errors at every corner, so the sf and fs crossings of those benches are also CI rows now. The two supply crossings stay outside CI.

At commit 9a637d5 the retention and compute benches failed at slow, 1.32 V, -40 C. The compute bench had 24 wrong outputs and an access time of 3.73 ns, and in the retention bench's first compute after wake-up the OR, NOR and XOR outputs of the columns with both selected cells conducting (n = 2) were still wrong 3 ns after the read wordlines rose. The NOR-mode amplifier of those columns stalled, because the read ports and the kickback of SAE took both its inputs under threshold before its drains reached the release level (datasheet, Sense amplifier). The completion devices of commit f64b399 pull both drains down about 0.3 ns after SAE, and both benches then passed there, with the figures in the table.

At the cold crossings some blocks of the leakage deck still drift between its two windows, by under 1 nA, which is the drift of the cold corners that the retention bench also allows for. The cold totals are higher than with the StrongARM amplifier (0.010 uA at slow and 0.026 uA at fs).

The `--samples 0` leaves out the 30-sample rows of the sensing and offset benches, and the temperature is given with the supply because rows with both temperature ends would otherwise sweep them.
