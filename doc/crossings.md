# Runs at the crossings of the specification's ranges

The corners in signoff/blazerow.limits.toml pair each process with one supply and one temperature. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at these crossings, outside CI, after the SAE chain was mended (see doc/failures/sensing-drop-sf-hot.md):

- slow process at 1.32 V and -40 C
- fast process at 1.08 V and 85 C
- sf at 85 C and fs at -40 C, the memory corners at their other temperature end

The design uses no kit resistor or capacitor. Every capacitor in cells/ is an estimated wire load, so there is no crossing of passives against transistors to run.

The sensing bench holds one replica group, its four columns with n = 0, 1, 1 and 2 conducting cells, the dummy wordline, the SAE chain, all 32 amplifiers, the output logic of the four columns and two row drivers. dv1 is the one-cell drop at the amplifier inputs at SAE, closest is the smallest distance of a line from its reference, and errors counts wrong AND, OR and XOR outputs. The offset bench runs one amplifier without mismatch, so its figure is the systematic offset only. The leakage deck puts every block of the macro in its power-down state. The retention bench runs the whole macro through power-down and wake-up.

| Bench | Crossing | Figures | Command |
|---|---|---|---|
| sensing | slow, 1.32 V, -40 C | dv1 275.2 mV, closest 121.0 mV, errors 0 | `signoff sim signoff/blazerow.toml sensing --samples 0 --corner slow --at vdd=1.32` |
| sensing | fast, 1.08 V, 85 C | dv1 223.3 mV, closest 81.5 mV, errors 0 | `signoff sim signoff/blazerow.toml sensing --samples 0 --corner fast --at vdd=1.08` |
| sensing | sf, 85 C | dv1 209.0 mV, closest 82.1 mV, errors 0 | `signoff sim signoff/blazerow.toml sensing --samples 0 --corner sf --at temp=85` |
| sensing | fs, -40 C | dv1 271.1 mV, closest 114.3 mV, errors 0 | `signoff sim signoff/blazerow.toml sensing --samples 0 --corner fs --at temp=-40` |
| offset | slow, 1.32 V, -40 C | offset -0.55 mV | `signoff sim signoff/blazerow.toml offset --samples 0 --corner slow --at temp=-40 --at vdd=1.32` |
| offset | fast, 1.08 V, 85 C | offset -0.53 mV | `signoff sim signoff/blazerow.toml offset --samples 0 --corner fast --at temp=85 --at vdd=1.08` |
| offset | sf, 85 C | offset -0.57 mV | `signoff sim signoff/blazerow.toml offset --samples 0 --corner sf --at temp=85` |
| offset | fs, -40 C | offset -0.69 mV | `signoff sim signoff/blazerow.toml offset --samples 0 --corner fs --at temp=-40` |
| leakage | slow, 1.32 V, -40 C | total 0.010 uA | `signoff sim signoff/blazerow.toml leakage --corner slow --at temp=-40 --at vdd=1.32` |
| leakage | fast, 1.08 V, 85 C | total 1.45 uA | `signoff sim signoff/blazerow.toml leakage --corner fast --at temp=85 --at vdd=1.08` |
| leakage | sf, 85 C | total 0.41 uA | `signoff sim signoff/blazerow.toml leakage --corner sf --at temp=85` |
| leakage | fs, -40 C | total 0.024 uA | `signoff sim signoff/blazerow.toml leakage --corner fs --at temp=-40` |
| retention | slow, 1.32 V, -40 C | t_wake 21.3 ns, lost bits 0, i_leak 0.014 uA, VGND 292 mV | `signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40 --at vdd=1.32` |
| retention | fast, 1.08 V, 85 C | t_wake 21.4 ns, lost bits 0, i_leak 1.47 uA, VGND 242 mV | `signoff sim signoff/blazerow.toml retention --corner fast --at temp=85 --at vdd=1.08` |
| retention | sf, 85 C | t_wake 21.9 ns, lost bits 0, i_leak 0.42 uA, VGND 274 mV | `signoff sim signoff/blazerow.toml retention --corner sf --at temp=85` |
| retention | fs, -40 C | t_wake 21.6 ns, lost bits 0, i_leak 0.024 uA, VGND 201 mV | `signoff sim signoff/blazerow.toml retention --corner fs --at temp=-40` |

The sensing rows in signoff/blazerow.toml hold dv1, the closest level and the wrong outputs at every corner at both temperature ends, so the sf and fs crossings are also CI rows now. The two supply crossings stay outside CI. Every bench worked at every crossing and met the rows that apply to it (wake_time, wake_retained, leakage and leak_retained on the retention bench), so no block needed mending there. At the cold crossings the leakage deck's two windows still differ by more than 5% in some blocks, by well under 1 nA, which is the drift of the cold corners that the retention bench also allows for.

The `--samples 0` leaves out the 30-sample rows of the sensing and offset benches, and the temperature is given with the supply because the sensing and retention rows otherwise sweep both temperature ends.
