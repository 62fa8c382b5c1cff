# blazerow

blazerow is a 16-word by 16-bit SRAM hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V) for the data memory of a low-power microcontroller. Besides plain reads and writes it computes AND, NAND, OR, NOR and XOR of two stored rows in one read cycle, and it has a retention power-down with a guaranteed wake-up.

A compute cycle turns on two read wordlines at once. Each column's read bitline then falls at a rate set by the number of selected cells that store 0, and two StrongARM amplifiers per column compare it with two replica reference lines. The AND-mode amplifier tells "no cell conducts" from "one or two", the NOR-mode amplifier tells "two" from "one or none", and XOR is the static NOR of the two. The whole macro is hand-written SPICE on the kit's devices, and the controller is SystemVerilog synthesised to the kit's standard cells, which every macro bench simulates as transistors.

```
 A[3:0] -> input latch -> decoder A --+                     +------ 16 columns -------+
                                       +-> 16 row drivers -> RWL, WWL, FOOT -> 16 x 16 9T cells -> RBL[c]
 B[3:0] -> input latch -> decoder B --+  (EN_B only in compute)     (cell ground VGND)      |
                                                                                           v
 CLK, OP, PD_REQ -> controller -> PRE, RD_EN, WR_EN, EN_B, PG_EN, SAME      precharge; D -> input latch -> write driver
                    READY
 RD_EN -> dummy wordline -+-> 4 replica groups (AND line: 1 port on 2C, NOR line: 3 ports on 2C) -> REF_AND[g], REF_NOR[g]
                          +-> SAE chain (read-port stack) -> SAE -> 2 StrongARM amplifiers per column
                                                               -> output logic -> Y_AND Y_NAND Y_OR Y_NOR Y_XOR [c]
 PG_EN -> NMOS power gate with diode clamp -> VGND
```

## Results

Every figure below comes from the schematic with estimated wire loads and junction areas, simulated in ngspice with the controller as the kit's standard-cell transistors. The column is not drawn or extracted yet, and the behavioural model is not built, so the rows that the specification holds on the extracted column or on the model are reported here on the schematic, and the model's rows stay open in signoff/pending. Each figure was made by `signoff sim signoff/blazerow.toml BENCH --corner CORNER` with the bench and corner given; where a row spans corners, the worst is shown.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| function_typical, wrong or unchecked bits | 0 | 0 | typical | schematic | compute |
| function, wrong or unchecked bits | 0 | 0 | typical; slow at -40 and 85 C; fast, 85 C; sf, -40 C; fs, 85 C | schematic | compute |
| access_time | 3.0 ns | 1.88 ns | slow, -40 C (1.88 ns at 85 C) | schematic | compute |
| access_time_stretch | 2.0 ns | 1.88 ns | slow, -40 C | schematic | compute |
| margin, less five 8 mV sigmas | 20 mV | 45.2 mV | sf, -40 C (typical 62 mV) | schematic | compute |
| offset_sigma | 8 mV | 11.2 mV, not met | typical, 30 samples | schematic | offset |
| wake_time | 30 ns | 22.3 ns | slow, -40 and 85 C | schematic | retention |
| wake_retained, lost bits | 0 | 0 | slow, -40 and 85 C | schematic | retention |
| leakage | 2 uA | 1.78 uA | fast | schematic | retention |
| leak_retained, lost bits | 0 | 0 | fast | schematic | retention |
| retention_0v9 (stretch), lost bits | 0 | 0 | slow and fast | schematic | retention_0v9 |
| power | 1.5 mW | 0.46 mW | typical | schematic | power |
| controller_reset, unknown outputs | 0 | 0 | gate netlist in Icarus | standard cells | controller |
| flow_violations | 0 | 0 | own slow and fast | standard cells | flow |
| flow_setup_slack, flow_hold_slack | 0 ns | 1.80 ns, 0.22 ns | own slow and fast, 5% derate | standard cells | flow |
| model_agreement | 15% | not built | | | |
| controller_bench | 0 | not built | | | |

![Read bitlines against their references in a two-row compute](doc/figures/compute_typical.png)

The plot shows one replica group in the first two-row compute of the compute bench at typical (`make plots` after `make compute`). Each column falls at a rate set by its number of conducting cells, and the two references sit between the levels. When SAE rises, the amplifiers' input devices take their channel charge from the lines and every line drops by about 0.5 V. The drop is the same per unit capacitance on the bitlines and on the references, so the decision is kept.

The one-cell drop at sense enable lies between 191 mV (slow, 85 C) and 257 mV (fast, 85 C) in the compute bench, inside the 180 to 300 mV window that the sensing budget sets.

The sensing bench was also run outside CI at the supply crossings that the specification's ranges allow. At the fast process with a 1.08 V supply at 85 C every level stayed at least 80.6 mV from its reference and every output was right, and at the slow process with 1.32 V at -40 C at least 114.9 mV. With 30 mismatch samples at sf, 1.08 V, -40 C (`make mismatch`) the closest level was 63.1 mV from its reference and no output was wrong.

## Running it

The project needs ngspice, Yosys, Icarus Verilog 13, OpenROAD with its flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and gdstk (and matplotlib for `make plots`), and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

The main job builds the controller and the stimulus, then runs the compute bench at the typical corner and prints its figures:

```
make compute
```

The tests run the measurement code's unit tests and then the whole sign-off, at every corner, with the planted fault:

```
make check
```

`bash .ci/run` does the same on a fresh machine. It installs the system and Python packages it uses, checks that the simulators, the flow and the kit are present, and prints signoff/pending at the end.

Other targets: `make tables` regenerates the sizing tables in tables/, `make leakage` prints every block's power-down leakage at the fast corner, `make sensing` runs the replica-ratio and sensing bench of one replica group at every corner, `make mismatch` runs the sensing bench with 30 mismatch samples at sf, -40 C, and `make flow` takes the controller through the OpenROAD flow.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| rtl/ | the controller and its reset testbench |
| benches/ | ngspice decks and the Python that runs or measures them |
| meas/ | waveform measurement code, tested in tests/ |
| scripts/ | sizing tables, controller synthesis and netlist conversion, deck generators |
| flow/ | OpenROAD flow settings for the controller |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and notes on design failures |
| tables/ | gm/ID, read-stack, inverter-delay and leakage tables, generated by scripts/sizing_tables.py |
