# blazerow

blazerow is a 16-word by 16-bit SRAM hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) for the data memory of a low-power microcontroller. Besides plain reads and writes it computes AND, NAND, OR, NOR and XOR of two stored rows in one read cycle, and it has three power-down modes with a guaranteed wake-up: deep sleep keeps the data with the periphery switched off behind a thick-oxide header, light sleep keeps the periphery powered and the outputs held, and shut-down keeps nothing.

A compute cycle turns on two read wordlines at once. Each column's read bitline then falls at a rate set by the number of selected cells that store 0, and two double-tail latch amplifiers per column compare it with two replica reference lines. The AND-mode amplifier tells "no cell conducts" from "one or two", the NOR-mode amplifier tells "two" from "one or none", and XOR is the static NOR of the two. The whole macro is hand-written SPICE on the kit's devices, and the controller is SystemVerilog synthesised to the kit's standard cells, which every macro bench simulates as transistors. One read column (16 cells and the RBL precharge) is drawn by a gdstk script, and every macro bench simulates its extracted netlist sixteen times.

```
 A[3:0] -> input latch -> decoder A --+                     +------ 16 columns -------+
                                       +-> 16 row drivers -> RWL, WWL, FOOT -> 16 x 16 9T cells -> RBL[c]
 B[3:0] -> input latch -> decoder B --+  (EN_B only in compute)     (cell ground VGND)      |
                                                                                           v
 CLK -> clock gate -> CLK_G        precharge; D -> input latch -> write driver
 OP, PD_REQ, PD_MODE -> controller -> PRE, RD_EN, WR_EN, EN_B, PG_EN, SAME, ISO, SLEEP, SHUT
                        READY
 RD_EN -> dummy wordline -+-> 4 replica groups (AND line: 1 port on 2C, NOR line: 3 ports on 2C) -> REF_AND[g], REF_NOR[g]
                          +-> SAE chain (read-port stacks) -> SAE -> 2 double-tail amplifiers per column
                                                               -> output logic -> Y_AND Y_NAND Y_OR Y_NOR Y_XOR [c]
 PG_EN, SHUT -> NMOS power gate with diode clamp and clamp switch -> VGND
 SLEEP -> thick-oxide header, two stages -> VDDP (decoders, wordline stages, SAE chain, amplifiers, output logic)
 ISO -> clamps on every wordline, DWL, DWWL, SAE and WEN; Y pins driven low
```

## Results

The column comes from the extraction of its drawn layout (capacitance only). Every other block is the schematic with estimated wire loads and junction areas, simulated in ngspice with the controller as the kit's standard-cell transistors. The column model (model/column.sv) takes its constants from block runs at each corner and is held to a transistor slice at the same corner.

The figures below are from `bash .ci/run` on commit 16b78e2 in a fresh clone with an empty HOME, which runs `signoff run` on signoff/blazerow.toml and signoff/column.toml. The whole run took 3551 s on 8 cores. The macro ended SIGNOFF FAIL, for one reason outside the pending list: at slow, -40 C the retention bench's early release (PD_REQ falling 1 ns before an edge) stopped in ngspice with "timestep too small" at the clock gate's enable node 5.5 ns after the release, so the bench gave no figures there and wake_time, wake_retained, wake_margin, wake_errors and vddp_settle each had one of their two runs without a value. At slow, 85 C the same bench ran and met every one of these rows. The early release now takes its own operating point (early-release time step note), and the bench then met every row at slow, -40 and 85 C and at fast in single runs (wake-up 22.83 ns, margin 68.4 mV and VDDP settled in 4.04 ns at slow, -40 C), but no whole CI run was made after that change. The other spec items that failed are the pending rows (shut-down current and the two rows that hold the access time with the header to 1.03 times its value before), and the faults check ended OPEN with 4 of 5 caught, the fifth (rwl_pullup_width) being a pending row. The column ended SIGNOFF PASS. Where a row spans corners the worst is shown. Every macro figure is from the schematic of every block but the column, which is its extraction; signoff's table calls the whole "schematic" because the macro's configuration has no layout of its own.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_typical, wrong or unchecked bits | 0 | 0 | typical | compute |
| function, wrong or unchecked bits | 0 | 0 | typical; slow at -40 and 85 C; fast; sf; fs | compute |
| access_time | 3.0 ns | 2.389 ns | slow, 85 C (2.334 ns at -40 C) | compute |
| access_time_stretch | 2.0 ns | 2.389 ns, missed | slow, 85 C | compute |
| margin, less five 8 mV sigmas | 20 mV | 54.2 mV | fs (typical 63.8 mV), with every replica group holding n = 0, 1, 1 and 2. Data that gives a whole group the same pair of bits moves its references and sits closer, and is not run | compute |
| offset_sigma | 8 mV | 6.46 mV | typical, 30 samples | offset |
| wake_time (deep sleep) | 30 ns | 22.88 ns | slow, 85 C (no value at -40 C, see above) | retention |
| wake_retained, lost bits | 0 | 0 | slow, 85 C (no value at -40 C) | retention |
| leakage (deep sleep, clock stopped low) | 2 uA | 0.741 uA with the benches' data, about half the cells at 0. The current rises with the number of cells that store 0, and with every cell at 0 it misses the 0.75 uA row (the 2 uA row still holds) | fast | retention |
| leak_retained, lost bits | 0 | 0 | fast | retention |
| retention_0v9 (stretch), lost bits | 0 | 0 | slow and fast | retention_0v9 |
| power | 1.5 mW | 0.698 mW | typical | power |
| controller_reset, unknown outputs | 0 | 0 | typical; gate netlist in Icarus | controller |
| flow_violations | 0 | 0 | own slow and fast | flow |
| flow_setup_slack, flow_hold_slack | 0 ns | 0.000 ns, 0.159 ns | own slow and fast, 5% derate | flow |
| model_agreement, model access against the transistor slice | 15% | 7.92% (1.896 ns against 2.059 ns). Against the compute bench's access at slow, -40 C in the same run (2.334 ns) the model is 18.8% short, so the row is missed against the macro and stays pending (review-F2) | slow; every corner | model |
| controller_bench, failed checks | 0 | 0 | typical | controller |

The project's own rows sit in the same configuration and in the column's.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| decoder, wrong, missing or extra wordlines | 0 | 0 | every corner | decoder |
| sensing_drop, one-cell drop at SAE | 180 to 300 mV | 198.5 to 264.5 mV | every corner at -40 and 85 C (lowest at sf, 85 C) | sensing |
| sensing_closest, closest level to its reference | 60 mV | 85.4 mV | sf, 85 C | sensing |
| sensing_errors | 0 | 0 | every corner at -40 and 85 C | sensing |
| sensing_mismatch_closest, every one of 30 samples | 60 mV | 73.0 mV | sf, 85 C | sensing |
| sensing_mismatch_errors | 0 | 0 | sf at -40 and 85 C, 30 samples | sensing |
| model_slice_errors, model_record_errors | 0 | 0 | every corner | model |
| model_record_closest, closest input to its reference with drawn offsets | 20 mV | 65.3 mV | sf | model |
| deep_sleep_current, worst of clock stopped low, stopped high and at 100 MHz, pins low and high | 0.75 uA | 0.7405 uA (clock low, pins low) with the benches' data, about half the cells at 0. The current rises with the number of cells that store 0, and with every cell at 0 it misses the 0.75 uA row (the 2 uA row still holds) | fast | deep_sleep |
| deep_sleep_retained, lost bits | 0 | 0 | fast | deep_sleep |
| deep_sleep_vddp, VDDP with every host pin high | 100 mV | 10.1 mV | fast | deep_sleep |
| light_sleep_current, clock running | 3 uA | 2.20 uA | fast | light_sleep |
| light_wake_time, light_wake_retained | 30 ns, 0 | 22.91 ns, 0 | slow, -40 and 85 C | light_wake |
| shutdown_current | 0.4 uA | 0.496 uA, missed | fast | shutdown |
| shutdown_errors, every row written and read back after release | 0 | 0 | fast, four runs of four rows | shutdown_rows |
| wake_surge, peak supply current at deep-sleep release | 10 mA | 7.07 mA | fast | retention |
| wake_margin, first compute after a deep-sleep release | 20 mV | 57.1 mV | slow, 85 C (68.8 mV at fast; no value at slow, -40 C) | retention |
| wake_errors | 0 | 0 | slow, 85 C; fast (no value at slow, -40 C) | retention |
| vddp_at_sae, VDD less VDDP at any SAE rising edge | 30 mV | 9.4 mV | typical (7.5 mV at slow) | compute |
| vddp_settle, release to VDDP within 10 mV of VDD | 5 ns | 4.09 ns | slow, 85 C (no value at -40 C) | retention |
| access_header_cold, access_header_hot | 2.276, 2.379 ns | 2.334 and 2.389 ns, missed | slow, -40 and 85 C | compute |
| bitline_development, RWL to a 180 mV one-cell drop | 700 ps | 576 ps | slow | column (signoff/column.toml, run of commit c3b8617) |

The lowest VDDP over a compute cycle is printed but not judged: 62.6 mV under VDD at typical and 57.9 mV at slow (74.5 mV at fast), while the amplifiers and the pins switch.

The column passes DRC in the kit's KLayout deck with no error and matches its schematic in LVS, and its planted layout fault (the precharge drain without its via to RBL) fails LVS (run of commit c3b8617; the column has not changed since).

Six planted faults are listed, each a patch that the sign-off applies to a copy. In the CI run of commit 16b78e2 the faults check caught foot_on_vddp, replica_and_ports, ready_on_release and iso_in_light_sleep (972 s). rwl_pullup_width is no longer caught and stands in signoff/pending: the pull-up now sits on VDDP, behind the header in the deep sleep where the leakage row is judged.

| Fault | Slip | Caught by |
|---|---|---|
| rwl_pullup_width | read wordline pull-up drawn at 8 um instead of 0.8 um | not caught (listed miss) |
| replica_and_ports | a second conducting port on the AND replica line | model_record_closest (the model's record fits the faulty line) |
| foot_on_vddp | the FOOT inverter of row 0 on VDDP, so the row's footers turn off in deep sleep | deep_sleep_retained |
| ready_on_release | READY taken from the power gate enable, so it rises on release | controller_bench |
| iso_in_light_sleep | isolation asserted in light sleep as well | controller_bench |
| precharge_via | precharge drain without its via to RBL in the drawn column | LVS of the column |

### Extracted against schematic

With the StrongARM amplifier that the macro had before (commit 04e7f28), the compute bench was also run with the column's schematic and its former wire-load estimates (5 fF on each bitline, 0.15 fF on each storage node), from a copy of this tree with those estimates put back and the storage nodes named hierarchically, by `signoff sim --schematic signoff/blazerow.toml compute --corner CORNER --at temp=T`. The extracted figures at sf, 85 C come from `signoff sim signoff/blazerow.toml compute --corner sf --at temp=85`, since that point is no CI corner.

| Corner | Access, extracted | Access, schematic | Margin, extracted | Margin, schematic | One-cell drop, extracted | One-cell drop, schematic |
|---|---|---|---|---|---|---|
| typical | 1.17 ns | 1.19 ns | 60.6 mV | 53.1 mV | 226 to 233 mV | 249 to 256 mV |
| slow, -40 C | 1.94 ns | 1.97 ns | 65.0 mV | 59.8 mV | 235 to 240 mV | 258 to 268 mV |
| sf, 85 C | 1.60 ns | 1.62 ns | 48.3 mV | 32.5 mV | 198 to 203 mV | 216 to 221 mV |

The extracted bitline carries 6.34 fF of wire against the 5 fF estimate, so the one-cell drop is about 9% lower. The replica lines were matched to the extracted column (replica note in doc/failures), which is why the schematic's margin is now the lower one.

### Margin with the measured offset

margin_mv subtracts five times the specification's 8 mV sigma from the closest level, because benches share no results. The amplifier measures 6.46 mV (offset_sigma). The closest level in the run of commit b8361bc was 94.0 mV from its reference (fs, 85 C), which leaves 54.0 mV with the specification's sigma and 61.7 mV with the measured one. Both are above the 20 mV of the margin row. These figures hold only with every replica group holding n = 0, 1, 1 and 2, as the compute bench's data gives, and data that gives a whole group the same pair of bits moves its references, sits closer and is not run.

![Read bitlines against their references in a two-row compute](doc/figures/compute_typical.png)

The plot shows one replica group in the first two-row compute of the compute bench at typical, from the sign-off run of commit f7f7e00, before the power modes (`make plots` after `make compute` draws it again, and scripts/plot_compute.py drew it from that run's compute.txt). Each column falls at a rate set by its number of conducting cells, and the two references sit between the levels. When SAE rises, the amplifiers' input devices take their channel charge from the lines and every line drops by about 0.5 V. The drop is the same per unit capacitance on the bitlines and on the references, so the decision is kept.

The blocks were also run at the crossings of the specification's ranges (slow at 1.32 V, fast at 1.08 V, sf hot and fs cold), outside CI. doc/crossings.md has the table with the command of each run. Most of them were run before the amplifier had its completion devices, and at slow, 1.32 V, -40 C the retention and compute benches failed there until the completion devices went in.

## The drawn column

![Drawn read column](doc/figures/column_layout.png)

layout/column.py draws the bit cell once and steps it 16 times along RBL, mirrored in pairs so that neighbours share their contacts, with every read port in the same orientation to RBL and the precharge at the top. The column measures 6.30 x 44.17 um (278.3 um2, column.area_um2) and the bit cell 6.30 x 2.62 um. Extraction gives RBL 6.34 fF of wire and each write bitline about 13 fF. The datasheet gives an estimate of the macro's area.

## Running it

The project needs ngspice, Yosys, Icarus Verilog 13, OpenROAD with its flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and gdstk (and matplotlib for `make plots`), and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

The main job builds the controller and the stimulus, then runs the compute bench at the typical corner and prints its figures:

```
make compute
```

The tests run the measurement code's unit tests and then the whole sign-off of both configurations, at every corner, with the planted faults:

```
make check
```

`bash .ci/run` does the same on a fresh machine. It installs the system and Python packages it uses, checks that the simulators, the flow and the kit are present, and prints signoff/pending at the end.

The column model and the controller testbench run on their own with

```
make model
make controller-bench
```

`make model` fits the model at every corner, compares its access time with the transistor slice and runs the long records. `make controller-bench` fits it at typical and runs the reset test and the controller testbench in Icarus. The datasheet describes both.

Other targets: `make tables` regenerates the sizing tables in tables/, `make layout` draws the column into build/gds/column.gds and `make layout-plot` draws its picture, `make area` prints the macro's area estimate, `make leakage` prints every block's current at the fast corner in deep sleep, light sleep and shut-down and `make leakage-plot` draws them, `make power-modes` runs the deep-sleep, light-sleep and shut-down benches at fast, `make sensing` runs the replica-ratio and sensing bench of one replica group at every corner at both temperature ends, `make mismatch` runs it with 30 mismatch samples at sf at both temperature ends, and `make flow` takes the controller through the OpenROAD flow. The decoder bench runs alone with `signoff sim signoff/blazerow.toml decoder --corner slow`.

A whole run of `bash .ci/run` on this machine (8 cores) took 2477 s before the power modes (commit c3b8617). With the power modes the run of commit b8361bc took 5284 s: 3968 s for the macro's rows and 1280 s for its planted faults, two of which rerun 25-minute benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| layout/ | the gdstk script that draws the read column |
| rtl/ | the controller and its reset testbench |
| model/ | the real-number column model and its parameter reader |
| benches/ | ngspice decks and the Python that runs or measures them |
| meas/ | waveform measurement code, tested in tests/ |
| scripts/ | sizing tables, controller synthesis and netlist conversion, deck generators, plots, area estimate |
| flow/ | OpenROAD flow settings for the controller |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, crossing runs and notes on design failures |
| tables/ | gm/ID, read-stack, inverter-delay and leakage tables, generated by scripts/sizing_tables.py |
