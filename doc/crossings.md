# Runs at the crossings of the specification's ranges

The corners in signoff/blazerow.limits.toml pair each process with one supply and one temperature. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at these crossings, outside CI, with the SAE chain mended (sensing drop note) and the drawn column extracted in every bench:

- slow process at 1.32 V and -40 C
- fast process at 1.08 V and 85 C
- sf at 85 C and fs at -40 C, the memory corners at their other temperature end

The design uses no kit resistor or capacitor. Every capacitor in cells/ is an estimated wire load and the column's come from extraction, so there is no crossing of passives against transistors to run.

The sensing bench holds one replica group, its four columns with n = 0, 1, 1 and 2 conducting cells, the dummy wordline, the SAE chain, all 32 amplifiers, the output logic of the four columns and two row drivers. dv1 is the one-cell drop at the amplifier inputs at SAE, closest is the smallest distance of a line from its reference, and errors counts wrong AND, OR and XOR outputs. The offset bench runs one amplifier without mismatch, so its figure is the systematic offset only. The leakage deck puts every block of the macro in its power-down state. The retention bench runs the whole macro through power-down and wake-up. The decoder bench steps both decoders and the 16 row drivers through every address. The compute bench, the only one that runs the write drivers and the output pins, was run there too, although it is the longest.

| Bench | Crossing | Figures | Command |
|---|---|---|---|
| sensing | slow, 1.32 V, -40 C | dv1 257.0 mV, closest 122.1 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner slow --at temp=-40 --at vdd=1.32` |
| sensing | fast, 1.08 V, 85 C | dv1 208.7 mV, closest 82.4 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner fast --at temp=85 --at vdd=1.08` |
| sensing | sf, 85 C | dv1 195.5 mV, closest 82.8 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner sf --at temp=85` |
| sensing | fs, -40 C | dv1 253.5 mV, closest 116.4 mV, errors 0 | `signoff sim -j 1 signoff/blazerow.toml sensing --samples 0 --corner fs --at temp=-40` |
| offset | slow, 1.32 V, -40 C | offset -0.55 mV | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner slow --at temp=-40 --at vdd=1.32` |
| offset | fast, 1.08 V, 85 C | offset -0.53 mV | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner fast --at temp=85 --at vdd=1.08` |
| offset | sf, 85 C | offset -0.57 mV | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner sf --at temp=85` |
| offset | fs, -40 C | offset -0.69 mV | `signoff sim -j 1 signoff/blazerow.toml offset --samples 0 --corner fs --at temp=-40` |
| decoder | slow, 1.32 V, -40 C | errors 0, slowest wordline rise 304 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner slow --at temp=-40 --at vdd=1.32` |
| decoder | fast, 1.08 V, 85 C | errors 0, slowest wordline rise 346 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner fast --at temp=85 --at vdd=1.08` |
| decoder | sf, 85 C | errors 0, slowest wordline rise 398 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner sf --at temp=85` |
| decoder | fs, -40 C | errors 0, slowest wordline rise 415 ps | `signoff sim -j 1 signoff/blazerow.toml decoder --corner fs --at temp=-40` |
| leakage | slow, 1.32 V, -40 C | total 0.010 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner slow --at temp=-40 --at vdd=1.32` |
| leakage | fast, 1.08 V, 85 C | total 1.45 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner fast --at temp=85 --at vdd=1.08` |
| leakage | sf, 85 C | total 0.40 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner sf --at temp=85` |
| leakage | fs, -40 C | total 0.026 uA | `signoff sim -j 1 signoff/blazerow.toml leakage --corner fs --at temp=-40` |
| retention | slow, 1.32 V, -40 C | t_wake 21.3 ns, lost bits 0, i_leak 0.016 uA, VGND 290 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner slow --at temp=-40 --at vdd=1.32` |
| retention | fast, 1.08 V, 85 C | t_wake 21.4 ns, lost bits 0, i_leak 1.47 uA, VGND 242 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner fast --at temp=85 --at vdd=1.08` |
| retention | sf, 85 C | t_wake 21.9 ns, lost bits 0, i_leak 0.41 uA, VGND 274 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner sf --at temp=85` |
| retention | fs, -40 C | t_wake 21.6 ns, lost bits 0, i_leak 0.026 uA, VGND 199 mV | `signoff sim -j 1 signoff/blazerow.toml retention --corner fs --at temp=-40` |
| compute | slow, 1.32 V, -40 C | errors 0, access 1.11 ns, margin 70.4 mV, dv1 254 to 261 mV | `signoff sim -j 1 signoff/blazerow.toml compute --corner slow --at temp=-40 --at vdd=1.32` |
| compute | fast, 1.08 V, 85 C | errors 0, access 1.23 ns, margin 46.6 mV, dv1 212 to 220 mV | `signoff sim -j 1 signoff/blazerow.toml compute --corner fast --at temp=85 --at vdd=1.08` |
| compute | sf, 85 C | errors 0, access 1.60 ns, margin 48.3 mV, dv1 198 to 203 mV | `signoff sim -j 1 signoff/blazerow.toml compute --corner sf --at temp=85` |
| compute | fs, -40 C | errors 0, access 1.41 ns, margin 61.8 mV, dv1 253 to 259 mV | `signoff sim -j 1 signoff/blazerow.toml compute --corner fs --at temp=-40` |

The sensing rows in signoff/blazerow.toml hold dv1, the closest level and the wrong outputs at every corner at both temperature ends, and the decoder row holds its errors at every corner, so the sf and fs crossings of those benches are also CI rows now. The two supply crossings stay outside CI. Every bench worked at every crossing and met the rows that apply to it, so no block needed mending there. At the cold crossings some blocks of the leakage deck still drift between its two windows, by well under 1 nA, which is the drift of the cold corners that the retention bench also allows for.

The `--samples 0` leaves out the 30-sample rows of the sensing and offset benches, and the temperature is given with the supply because rows with both temperature ends would otherwise sweep them.
