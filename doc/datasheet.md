# blazerow datasheet

blazerow is a 16 x 16 SRAM macro with 9T cells on IHP SG13G2 (sg13_lv devices). It reads and writes one 16-bit word per cycle, and in a compute cycle it returns AND, NAND, OR, NOR and XOR of two stored words on five output buses. Three power-down modes are offered. Deep sleep keeps all 256 bits on a clamped cell ground and switches the periphery off behind a header, light sleep keeps the periphery powered and the outputs held, and shut-down keeps nothing. From every mode the macro is ready again on the first rising clock edge after release.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | clock, one operation per period (100 MHz nominal) |
| RST_N | input | asynchronous reset of the controller, active low |
| OP[1:0] | input | 0 idle, 1 read, 2 compute, 3 write |
| A[3:0] | input | row to read or write, first row of a compute |
| B[3:0] | input | second row of a compute; ignored in read and write |
| D[15:0] | input | write data |
| PD_REQ | input | power-down request, high for as long as the macro sleeps |
| PD_MODE[1:0] | input | power-down mode, sampled with PD_REQ: 0 deep sleep, 1 light sleep, 2 shut-down, 3 as deep sleep |
| READY | output | high when the macro accepts operations |
| Y_AND[15:0] | output | AND of rows A and B; in a read, the word in row A |
| Y_NAND[15:0] | output | NAND of rows A and B; in a read, its complement |
| Y_OR[15:0], Y_NOR[15:0], Y_XOR[15:0] | output | OR, NOR and XOR of rows A and B |

Every output drives up to 10 fF. In a compute with A equal to B only one row is read, and the outputs are still correct (OR equals AND, NOR equals NAND, XOR is 0).

## Operation

Inputs are sampled on the rising edge of CLK. The macro catches A, B and D in input latches that close at the rising edge and stay closed until the wordlines and the sense enable are low again, so a host may change its inputs once the hold time has passed. The compute bench holds every synchronous input for 0.2 ns after the edge, then drives its complement, and applies the next value only 1 ns before the next edge, so every cycle it runs checks both the hold and the setup time. PD_REQ and RST_N act without the clock and must not glitch. Outputs of a read or compute are valid one clock-to-output time after the rising edge and hold until the sense enable of the next read or compute.

![Timing diagram of a write, a compute, a read, power-down and wake-up](figures/timing.png)

The diagram is drawn from simulation at typical, 1.2 V, 27 C, with the extracted column, and every trace is on the same scale from 0 to VDD. Dotted lines mark the rising edges of CLK, and each panel keeps its run's own time axis. The write, compute and read panels are cycles 0, 4 and 9 of the compute bench in its typical run of `make access-runs` (`signoff sim signoff/blazerow.toml compute --corner typical --at temp=27 --samples 0 --out build/run-access/typical`). The power-down panel comes from `scripts/pd_entry_run.py`, which runs the macro from reset through one compute into power-down on the models and cells of the retention run, and the wake-up panel is the retention bench's late release (`signoff sim signoff/blazerow.toml retention --corner typical --at temp=27 --out build/run-retention`). This picture dates from before the power modes and was made by an earlier version of the timing scripts, which no longer regenerate it; `make timing-run` and `make timing-plot` now make the deep-sleep diagram of the section Power modes. The OP rows show the bench's input timing: OP takes its next value 1 ns before the edge and turns to its complement 0.2 ns after it.

A write (OP = 3) raises the write wordline of row A (WWL0) 0.43 ns after CLK rises, and it falls again with CLK. The row's footer turns off while it is written, so the cell flips without fighting its own pull-down. The read bitlines stay precharged (PRE_B low) and the outputs keep their last value.

A compute (OP = 2) turns the read precharge off (PRE_B rises at 0.31 ns) and raises the read wordlines of rows A and B together at 0.40 ns. The dummy wordline rises with them and starts the SAE chain, so SAE rises at 0.97 ns, when the read lines have dropped by about one cell drop (see Line levels at sense enable below). The amplifiers latch and the outputs follow, here Y_AND0 at 1.34 ns. The wordlines and SAE fall with CLK, and precharge turns on again at 5.61 ns, after every wordline is low. The outputs hold until the next SAE.

A read (OP = 1) runs exactly as a compute with only row A's wordline, so RWL5 stays low and the timing is the same. Y_AND carries the word and Y_NAND its complement.

Power-down is requested with PD_REQ, which here rises 0.2 ns after the compute's edge and is sampled on the next edge (15 ns). The compute in flight finishes normally. On the sampling edge READY falls at 15.27 ns and PG_EN at 15.29 ns, which opens the power gate, and precharge turns off (PRE_B high at 15.52 ns), so the read bitlines float down and stop leaking. VGND stays near 0 V over the 12 ns shown, because it rises to the clamp level only over microseconds as the array leaks into it. The clock may keep running, and OP is ignored while READY is low.

The wake-up panel starts in power-down, from the levels of an operating point with the power gate open. PD_REQ falls 0.2 ns after the edge at 15 ns, which is the latest release for its cycle and so the longest wake-up. PG_EN rises at once through gates (15.27 ns), VGND is back at ground within about 0.6 ns, and precharge returns at 15.53 ns. READY rises on the next edge (25.27 ns), and the compute issued on the edge after it (35 ns) runs with the normal timing and gives Y_AND0 at 36.34 ns. The retention bench gives 21.3 ns from release to the last settled output in this run. Note that VGND starts at about 0.42 V in this panel, above the 0.19 V of the operating point that the bench sets as its initial condition.

The timing figures come from the compute bench with the extracted column (the other blocks as schematics), in the runs of `make access-runs` listed below. Access runs from the later selected read wordline at 50% to the last output at 50%, and clock to output from CLK at 50% to the last output at 50%, each in the slowest cycle of the run. Setup and hold are the values the bench applies in every cycle, with no wrong output bit in any run.

| Parameter | Typical, 27 C | Slow, -40 C | Slow, 85 C | Fast, 85 C |
|---|---|---|---|---|
| supply | 1.2 V | 1.08 V | 1.08 V | 1.32 V |
| setup of A, B, D, OP, PD_REQ, PD_MODE before CLK rises | 1 ns | 1 ns | 1 ns | 1 ns |
| hold of A, B, D, OP, PD_MODE after CLK rises | 0.2 ns | 0.2 ns | 0.2 ns | 0.2 ns |
| access time, RWL to last output | 1.39 ns | 2.33 ns | 2.39 ns | 1.06 ns |
| clock to output | 1.84 ns | 3.05 ns | 3.10 ns | 1.39 ns |

The figures are from the compute bench in the run of `bash .ci/run` on commit 16b78e2, with the periphery behind the header and the controller split between VDD and VDDP. At slow, 85 C the access time of 2.39 ns meets the 3 ns limit and misses the 2 ns stretch goal. Before the header the same figures were 1.36, 2.21, 2.31 and 1.05 ns for access and 1.75, 2.82, 2.92 and 1.34 ns for clock to output (sign-off run of commit f7f7e00). Clock to output also grew because the clock now passes the clock gate at the macro's entry. With the StrongARM amplifier the same figures were 1.17, 1.94, 2.00 and 0.91 ns. The double-tail amplifier integrates on a current-limited tail before its latch is let go, which is where its offset comes from and also where the extra 0.2 to 0.3 ns go. The access-time plot above and `make access-runs` (run A is `signoff sim signoff/blazerow.toml compute --corner typical --at temp=27 --samples 0 --out build/run-access/typical`, run B the same at `--corner typical,slow,fast --at temp=-40,85 -j 2 --out build/run-access/corners`) were last run with the StrongARM amplifier.

CLK is high and low for 5 ns each at 100 MHz.

## Curves

### Line levels at sense enable

The figure gives the four read lines and the two references of one replica group at the moment SAE rises, as their drop below VDD, at every corner and both temperature ends. The selected two rows hold no, one, one and two conducting cells on the four columns (n = 0, 1, 1, 2). A line with n = 0 must stay above REF_AND, a line with n = 1 must lie between REF_AND and REF_NOR, and a line with n = 2 must fall below REF_NOR. The number over each corner is the smallest of these gaps. At every corner it is the n = 1 line against REF_NOR, and it is smallest at sf, 85 C with 84.3 mV, where the sensing_closest row asks for 60 mV. REF_AND sits about 0.47 and REF_NOR about 1.45 one-cell drops below VDD at every corner for this data, so the levels move together as the read current changes. The references move with the data of their own group.

![Read line and reference levels at SAE](figures/levels_at_sae.png)

The runs are those of `make sensing` at commit 9a637d5, that is `signoff sim signoff/blazerow.toml sensing --corner typical,slow,fast,sf,fs --at temp=-40,85 --samples 0 -j 2 --out build/sensing`, with the extracted column and the other blocks as schematics. `make levels-plot` draws the figure from them. The amplifier of that commit had no completion devices, which act only after SAE, so the levels at SAE are those of the amplifier as built. The wrong outputs that amplifier gave at sf, -40 C are described in the double-tail stall note.

### Access time

Access time and clock to output of the compute bench at every corner, with the extracted column and the other blocks as schematics. Solid lines are access time and dashed lines clock to output. The 3 ns limit and the 2 ns stretch goal hold at slow, 1.08 V. Access rises with temperature at every corner, by 0.06 to 0.18 ns from -40 C to 85 C, and the slowest corner is slow, 85 C with 2.00 ns. The skewed corners sit between typical and slow, with sf, 85 C the slower of them at 1.60 ns (clock to output 2.07 ns).

![Access time and clock to output against temperature](figures/access_time.png)

The runs are those of `make access-runs`: runs A and B of the timing table, and `signoff sim signoff/blazerow.toml compute --corner sf --at temp=-40,85 --samples 0 --out build/run-access/sf` and the same with `fs` and `build/run-access/fs`. `make access-plot` draws the figure from them.

## Power modes

The macro has three power-down modes, chosen by PD_MODE when PD_REQ is sampled high at a rising edge. The array keeps its data on a clamped cell ground in deep and light sleep, and the periphery sits on its own supply, VDDP, behind a thick-oxide header that is off in deep sleep and shut-down.

| PD_MODE | Mode | Array | Periphery (VDDP) | Outputs | Data |
|---|---|---|---|---|---|
| 0 or 3 | deep sleep | VGND on the diode clamp | header off | clamped low | kept |
| 1 | light sleep | VGND on the diode clamp | header on, parked | hold their last value | kept |
| 2 | shut-down | clamp switch open, VGND floats up | header off | clamped low | lost |

Deep sleep is the retention power-down that the specification's leakage and wake-up rows judge. Light sleep is the power-down that the macro had before the header, for a host that wants the outputs to hold and no inrush at wake-up. Shut-down keeps nothing, and after it every row must be written before it is read.

### Domains

VDD stays on in every mode. It feeds the cells, every precharge device of the read bitlines and the replica lines, the PRE_B driver, the FOOT inverters, the input latches and their enable, the controller, the clock gate, the header with its driver, the power gate and every clamp. VDDP feeds the rest of the periphery: the control buffers, both decoders, the read and write wordline stages, the dummy wordlines, the SAE chain, the sense amplifiers and the output logic with the pin drivers. The write drivers sit on VDD, with WEN clamped low, so both write bitlines stay high through every mode as they do between writes, and no cell node leaks into a collapsed line.

Every signal that crosses from VDD into VDDP, and every host pin, enters through a gate, so nothing on VDD can forward-bias a drain in the VDDP domain when the header is off. The signals that go the other way (the dummy wordlines, SAE and the write wordlines that feed the FOOT inverters) are clamped low by NMOS devices on ISO, as are every read and write wordline. The Y pins are driven low through their drivers' isolation input. Isolation is asserted only in deep sleep and shut-down, because in light sleep the pin drivers are powered and hold the outputs.

### Entry and exit

PD_REQ and PD_MODE are sampled on the rising edge with the same 1 ns setup and 0.2 ns hold as the other inputs. On the sampling edge the cycle in flight has finished, READY falls, PG_EN falls and turns the array's power gate off, and precharge stays off so the read lines float down. In deep sleep and shut-down ISO rises on the same edge and SLEEP turns the header off, so VDDP decays over microseconds while the clamps hold every wordline and output low. In shut-down SHUT also opens the switch in series with the diode clamp and VGND floats up.

A clock gate at the macro's entry stops the clock for the controller and the input latches in every mode, so the host may keep the clock running. When PD_REQ falls, PG_EN, the header and the clamp switch turn on at once through gates. The header turns on in two stages: a narrow first stage charges VDDP, and once a detector sees VDDP at about 0.8 of VDD the main stage turns on. The clock gate reopens, ISO falls and READY rises on the first rising edge after the release, and the first operation may be issued on the edge after that. A reset while PD_REQ is high keeps the macro in the requested mode.

The timing diagram under Operation was drawn before the power modes and shows the power-down of that time, which is light sleep now. The diagram below shows deep-sleep entry and exit. A compute of rows 0 and 5 is issued at 5 ns, PD_REQ rises 0.2 ns later and is sampled at 15 ns, where READY and PG_EN fall and ISO and SLEEP rise. CLK_G stops while the host clock keeps running, and the outputs are clamped low. After a hold of 29 cycles PD_REQ falls 0.2 ns after the edge at 305 ns, PG_EN rises and SLEEP falls at once, and READY rises and ISO falls on the edge at 315 ns. The outputs then show the amplifiers' last value until the compute of rows 15 and 5, issued at 325 ns, drives both to 0.

![Deep-sleep entry and exit around a compute](figures/deep_sleep_timing.png)

The diagram is from `make timing-run` at typical, 1.2 V, 27 C, with the extracted column: `signoff sim signoff/blazerow.toml leakage_light --corner typical --at temp=27 --samples 0 --out build/run-timing-netlist` for the models and cells, then `python3 scripts/pd_entry_run.py build/run-timing-netlist/spec/leakage_light/typical_temp_27.0 build/run-pd-entry` (345 ns of transient, 9 minutes of one thread), run on the cells of commit cd8eaa6. That was before the controller's sequencing moved onto VDDP and before the write-driver footer and the narrower latch outputs, and the diagram has not been made again since, so its edges may differ slightly from the macro as it is now. `make timing-plot` draws it. At typical the periphery leaks only a few nA, so VDDP has not drained by the release. It even rises to 1.28 V as the main header's gate goes high and couples into it, and it is still at 1.26 V at 305 ns. At fast, 85 C it settles at 3.5 mV (table below), and the release from a drained VDDP is described by the wake-up rows.

### Figures

The figures below are from the runs of `bash .ci/run` on commit 16b78e2 (the project's benches as signoff runs them, with the extracted column and the other blocks as schematics). Every power-down run starts from the macro's operating point in the mode, with reset low and PD_REQ high, so VDDP, VGND and the read lines start settled. Currents are the mean from VDD once the hold has settled (two windows within 5% or 10 nA, or still falling, which bounds the settled value from above). Wake-up runs from the release of PD_REQ to the last settled output of the first compute, with the release 0.2 ns after a rising edge, the latest for its cycle.

| Parameter | Deep sleep | Light sleep | Shut-down | Limit | Bench |
|---|---|---|---|---|---|
| supply current, fast, 1.32 V, 85 C | 0.741 uA, the worst of the clock stopped low, stopped high and at 100 MHz with the pins low and high (0.692 to 0.734 uA in the other cases), with the benches' data, about half the cells at 0. The current rises with the number of cells that store 0, and with every cell at 0 it misses the 0.75 uA row (the 2 uA row still holds) | 2.20 uA, clock running | 0.496 uA | 0.75 / 3 / 0.4 uA | deep_sleep, light_sleep, shutdown |
| supply current with the clock stopped low, fast | 0.741 uA with the benches' data, about half the cells at 0 (the row above gives how it rises with cells at 0) | | | 2 uA (specification) | retention |
| VDDP with every host pin high, fast | 10.1 mV | | | 0.1 V | deep_sleep |
| wake-up to the first correct compute, slow | 22.88 ns at 85 C (22.83 ns at -40 C after the mend below) | 22.91 ns at 85 C, 22.90 ns at -40 C | | 30 ns | retention, light_wake |
| wake-up with the release 1 ns before an edge, slow, 85 C | 14.07 ns | | | | retention |
| wake-up, fast | 21.20 ns | | | | retention |
| first compute after release, margin less five 8 mV sigmas | 57.1 mV (slow, 85 C), 68.8 mV (fast) | 57.2 mV (slow, 85 C), 68.7 mV (slow, -40 C) | | 20 mV | retention, light_wake |
| peak supply current at wake-up | 7.07 mA at fast, 3.28 mA at slow, 85 C | 1.31 mA at slow (header on) | | 10 mA | retention, light_wake |
| release to VDDP within 10 mV of VDD | 4.09 ns (slow, 85 C), 2.03 ns (fast) | 0 (header on) | | 5 ns at slow | retention, light_wake |
| bits lost | 0 | 0 | all (rewritten) | 0 | every run above |
| write and read back of every row after release | | | 0 errors | 0 | shutdown_rows at fast, four runs of four rows |

In that run the retention bench at slow, -40 C gave no wake-up figures. Its early release (PD_REQ falling 1 ns before an edge) stopped in ngspice with a time step too small at the clock gate's enable node, 5.5 ns after the release, so the run failed as a whole (early-release time step note). The early release now takes its own operating point, and the bench then gave at slow, -40 C a wake-up of 22.83 ns (14.01 ns for the early release), a margin of 68.4 mV, a surge of 3.03 mA, 4.04 ns to VDDP settled and no lost bit, and at slow, 85 C and at fast the same figures as in the CI run (`signoff sim signoff/blazerow.toml retention --corner slow --at temp=-40,85 --samples 0 -j 2` and the same at `--corner fast`, on commit 4fe012c). No whole CI run was made with it.

Deep sleep now meets its 0.75 uA row with about 9 nA to spare. The controller's power-down state is the only part of it on VDD, and its operation sequencing sits on VDDP behind the header. The write drivers have a shared footer on WEN, so a line with its data device on still sees two devices off in power-down, and the input latches' output PMOS is narrower. Shut-down still misses its 0.4 uA row. The deep-sleep current note in doc/failures gives every attempt, and a switch on ISO in front of each replica group's precharge supply, which would save about 47 nA by a deck estimate, is the next step.

In operation the header holds VDDP within 10 mV of VDD at every SAE rising edge (9.4 mV at typical and 7.5 mV at slow, against a 30 mV row). VDDP sags further while the amplifiers and the pins switch, to 62.6 mV under VDD at typical and 56.2 to 57.9 mV at slow. That sag and the isolation of the pin drivers cost access time. At slow the access time is 2.389 ns at 85 C and 2.334 ns at -40 C, against 2.31 and 2.21 ns before the header, which is more than the 3% that the header was allowed (access with header note). The compute figures are from the same run of commit 16b78e2.

The header is 1,800 um of sg13_hv_pmos at L = 0.45 um in a 200 um first stage and a 1,600 um main stage, with its drivers and detector in sg13_lv. It takes about 1,579 um2 by the area estimate, and no decoupling capacitor is added on VDDP.

The per-block decks of `make leakage` give each mode's current by block. Each block group has its own supply, and the groups on VDDP draw through a 0 V source each from the header's output, so the header's figure below is its own, less the VDDP groups. The decks start from an operating point taken in the mode itself, with reset low and PD_REQ high, so VDDP, VGND and the read lines start at their settled levels. Only the high side of every cell, the clock gate's enable latch and, in light sleep, the amplifier outputs and the output logic's SAME latches are forced while the operating point is taken. Every figure is the mean over 2.5 to 3 us and agrees with the mean over 2 to 2.5 us within 5% or 1 nA, which `make leakage-plot` checks. In deep sleep and light sleep the two windows agree to five digits. In shut-down the cells drift slowly on the floating VGND, and the array, FOOT inverters and write drivers move by 0.4%, 3.4% and 1.7% between the windows.

| Block | Domain | Deep sleep | Light sleep | Shut-down |
|---|---|---|---|---|
| array with its clamp | VDD | 380.6 nA | 380.6 nA | 131.5 nA |
| controller state | VDD | 128.3 nA | 130.2 nA | 137.3 nA |
| input latches and latch control | VDD | 80.1 nA | 80.1 nA | 80.1 nA |
| replica lines' precharge | VDD | 58.8 nA | 58.8 nA | 58.8 nA |
| header and its driver | VDD | 29.7 nA | 38.8 nA | 29.7 nA |
| write drivers | VDD | 20.2 nA | 20.2 nA | 23.5 nA |
| FOOT inverters | VDD | 12.3 nA | 12.3 nA | 11.0 nA |
| clock gate | VDD | 7.8 nA | 7.8 nA | 7.8 nA |
| PRE_B driver | VDD | 5.4 nA | 5.4 nA | 5.4 nA |
| controller sequencer | VDDP | 0.7 nA | 134.3 nA | 0.7 nA |
| sense amplifiers | VDDP | 8.0 nA | 572.3 nA | 8.0 nA |
| output logic and pin drivers | VDDP | 1.3 nA | 385.5 nA | 1.3 nA |
| row drivers | VDDP | 3.6 nA | 112.8 nA | 3.6 nA |
| decoders | VDDP | 1.2 nA | 103.1 nA | 1.2 nA |
| dummy wordlines and SAE chain | VDDP | 1.6 nA | 100.2 nA | 1.6 nA |
| control buffers | VDDP | 0.2 nA | 28.2 nA | 0.2 nA |
| total from VDD | | 0.740 uA | 2.171 uA | 0.502 uA |
| VDDP | | 3.3 mV | 1.320 V | 3.3 mV |
| VGND | | 0.250 V | 0.250 V | 1.071 V |

![Current by block in each power-down mode](figures/leakage_by_mode.png)

The runs are `signoff sim signoff/blazerow.toml leakage_deep leakage_light leakage_shut --corner fast --samples 0 -j 3 --out build/leakage` (`make leakage` runs the same with two cores) at fast, 1.32 V, 85 C, on commit d3d4c30, each about two minutes of one thread. `make leakage-plot` draws the chart from them. With the header off, VDDP settles a few mV above ground and the whole periphery behind it, the controller's sequencer included, draws under 17 nA. The array alone takes about half of the deep-sleep current, and the controller's state, the input latches and the replica lines' precharge most of the rest. In shut-down the array's share falls to 131.5 nA because VGND floats up to 1.07 V, and the controller state and the input latches are then the largest parts. The deep-sleep total of 0.740 uA is within 1% of the bench's settled cases, and light sleep agrees with its bench within 3%. Shut-down reads 0.502 uA against the shut-down bench's 0.496 uA on the same commit. The decks place every instance of the macro's netlist by a table of instance to group, so a block moved to VDDP needs only its row in that table.

## Power

The supply power of each operation was taken at the typical corner (1.2 V, 27 C) at 100 MHz, with every output loaded by 10 fF, as the average current from VDD over four whole clock periods after two start-up cycles. In these runs the host's inputs change once per cycle, 0.2 ns after the rising edge, as a host register's would. A read alternates between two rows that are complements of each other, so every output toggles in every cycle. A write alternates among four rows and flips every bit of the row it writes. The idle cycles keep OP at 0 with the clock running, and the standby rows hold the clock low with PD_REQ low and OP at 0. Energy per cycle is the power times the 10 ns period. In every macro run the column is its extraction and the rest of the macro its schematic.

| Parameter | Figure | Energy per cycle | Limit | Condition and run | Source |
|---|---|---|---|---|---|
| continuous read | 0.660 mW | 6.60 pJ | | typical, `signoff sim signoff/blazerow.toml power_read --corner typical --at temp=27 --samples 0 --out build/run-power-read`, commit f64b399 | extracted column |
| continuous compute | 0.658 mW | 6.58 pJ | 1.5 mW | typical, same command with power_compute | extracted column |
| continuous write | 0.118 mW | 1.18 pJ | | typical, same command with power_write | extracted column |
| idle, clock running | 0.0143 mW | 0.143 pJ | | typical, same command with power_idle | extracted column |
| continuous compute, inputs through their complement in every cycle | 0.70 mW | 7.0 pJ | 1.5 mW | typical, power bench, sign-off run of commit f7f7e00 | extracted column |
| standby current, clock stopped | 0.085 uA | | | typical, `signoff sim signoff/blazerow.toml standby --corner typical,fast --samples 0 -j 2 --out build/run-standby`, commit f64b399 | extracted column |
| standby current, clock stopped | 3.90 uA | | | fast, 1.32 V, 85 C, same run | extracted column |
| supply current in power-down, before the power modes (now light sleep) | 1.94 uA | | 2 uA | fast, 1.32 V, 85 C, retention bench, sign-off run of commit f7f7e00 | extracted column |

`make power-ops` runs the four operations one after the other and `make standby` runs the standby bench. A read and a compute both precharge and sense every column and drive the outputs, so they cost far more than a write, which moves only the write bitlines, one write wordline and the input latches. With the double-tail amplifier a read rose by 0.160 mW and a compute by 0.163 mW against the StrongARM (0.500 mW and 0.495 mW at commit 2423b6b), while write and idle stayed within 0.001 mW, so the increase comes with the cycles that fire the amplifiers. A read and a compute now cost the same to within 0.5%. Against the first double-tail amplifier (0.573 mW and 0.611 mW at commit 9a637d5) a read costs 0.087 mW more and a compute 0.047 mW more. The amplifier changed only by its completion devices and by narrower output PMOS. We think the rise comes with the completion devices, which pull both drains fully down about 0.3 ns after every SAE edge, so both are recharged in every cycle, but this was not run separately. The power bench that the power row judges drives its inputs to their complement after the hold time and back one setup time before the edge, as every macro bench does to check both limits, and with the first double-tail amplifier the extra input switching cost about 0.04 mW (0.647 mW from `signoff sim signoff/blazerow.toml power --corner typical --samples 0 -j 2 --out build/run-power` at commit 9a637d5, against that commit's 0.611 mW). In the sign-off run of commit f7f7e00 the power bench gave 0.696 mW, 0.038 mW above the compute of the table.

The standby bench runs two idle cycles, then holds the clock low for 1.2 us and takes the mean current of the last 150 ns, once it differs by less than 2% from the 150 ns before. At typical the current was still falling by about 1% per 150 ns at the end (86.0 nA, then 85.0 nA), so the settled figure is a few nA lower. With the StrongARM the same bench gave 0.066 uA at typical and 3.83 uA at fast (commit 9e658bc). The bench starts the transient from the known standby levels (every line precharged, VGND grounded, every cell on its stored side) and takes no operating point first, because an operating point of the array with VGND grounded found every cell at its metastable point, even with nodesets on the stored side. In standby the array ground is held at VSS, so the standby current at fast is about twice the power-down current, in which the clamp raises VGND and cuts the array's leakage.

The leakage target (`make leakage`) prints each block's share of the power-down current at the fast corner (1.32 V, 85 C). The table gives its run at commit f64b399 (`signoff sim signoff/blazerow.toml leakage --corner fast --out build/leakage`, extracted column), with the double-tail amplifier's completion devices and narrower output PMOS. The StrongARM column repeats the figures that the datasheet gave before, which were entered at commit fc12295 without naming the commit of their run.

| Block | Double-tail amplifier | StrongARM amplifier |
|---|---|---|
| sense amplifiers (32) | 0.522 uA | 0.42 uA |
| array with its clamp | 0.380 uA | 0.38 uA |
| output logic and pin drivers | 0.312 uA | 0.32 uA |
| timing (dummy wordlines, SAE chain, replica groups, latch control) | 0.174 uA | 0.17 uA |
| controller | 0.169 uA | 0.17 uA |
| rest of the periphery (row drivers, decoders, input latches, write drivers, control buffers) | 0.373 uA | 0.37 uA |
| total | 1.930 uA | 1.84 uA |

The amplifiers now take 16.3 nA each (13.1 nA for the StrongARM), and they account for the whole increase. Against the first double-tail run (0.554 uA at commit 9a637d5) the amplifiers take 32 nA less, the net of the narrower output PMOS and the added completion devices. The total is 70 nA below the 2 uA limit, so any further leakage in the periphery has to be paid for elsewhere. The SAE chain's six tracking stacks leak with their full supply across them, which adds about 40 nA against the chain's single stack before.

![Power-down current by block at the fast corner](figures/retention_share.png)

The chart shows each block group's power-down current at fast (1.32 V, 85 C) from the same run of `make leakage` at commit f64b399, drawn by `make leakage-plot` (scripts/plot_leakage.py).

## Sense amplifier

Each column has two amplifiers (cells/sense_amp.spice), one against REF_AND and one against REF_NOR, and OUT is high when the line is above its reference. The specification asks for StrongARM amplifiers, but the StrongARM as built measured 11.2 mV offset sigma against the 8 mV row, and fourteen sizings of it gave 9.9 to 13.9 mV (sense amplifier offset note). We therefore use a double-tail latch (Schinkel et al., "A double-tail latch-type voltage sense amplifier with 18ps setup+hold time", ISSCC 2007), which keeps the StrongARM's clocked, static-power-free operation and its input pair but gives the input pair its own integration stage. The change was reviewed before it was built (design review, cases S1 to S7).

| Stage | Devices (W/L in um) | Role |
|---|---|---|
| input | pair 6/0.2, tail 0.5/0.13 on SAE, drain reset PMOS 0.8/0.13 | integrates the input difference into drain_p and drain_n |
| release | NMOS 1.5/0.4, gates on the drains | hold both latch nodes at VSS until the drains have fallen through threshold |
| latch | NMOS 1/0.3, PMOS 2/0.3, PMOS tail 1.5/0.2 on a local inverse of SAE | regenerates once released |
| completion | two inverters (the second with a 0.15/1 PMOS), NMOS 0.3/0.13 on each drain | pulls both drains down about 0.3 ns after SAE |
| output | buffers, push-pull drivers and a weak keeper | carries the decision to OUT and OUTB and holds it while SAE is low |

While SAE is low, both drains sit at VDD and both latch nodes at VSS, and the keeper holds the last result. When SAE rises, both drains fall, the one on the higher input faster, so its latch node is let go first and wins. The narrow input tail keeps the current low, so the pair integrates longer and at a higher gm/ID before the release, which is what brings the latch's own mismatch down at the input. The completion devices are there for the NOR-mode amplifier on a line with two conducting cells at slow, -40 C. There the read ports and the kickback of SAE take both inputs under threshold before the drains reach the release level, and the drains stop about 0.2 V apart. Pulling both down alike then lets the latch decide from that split. The amplifier draws no static current in either state. Its power-down leakage at fast is larger than the StrongARM's, mostly through the release devices' gates, which sit at VDD and tunnel about 5 nA per um2.

## Noise

The amplifier's noise is an estimate from a small-signal .noise analysis, not a simulation of a decision, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench (benches/sa_noise.sp, schematic) first times the integration in a transient of the amplifier as built, with its inputs 10 mV apart at the AND-mode level. The integration runs from SAE at half supply until the faster drain falls through the threshold of the release devices, which the bench reads from those devices' own model, so it follows the corner and the temperature. Below that level the release devices are off and the drain split no longer steers the latch. At typical the latch nodes are then at 395 mV and 343 mV, about one threshold up, so the latch NMOS pair conducts and regeneration takes over. We did not end the integration at the first rise of the latch nodes, because they never sit flat at VSS. Once the latch tail is on they creep up through the release devices' on-resistance all through the fall (to about 0.1 V by the time the drains are at 0.53 V at typical), so no clean start level exists.

The bench then biases a copy of the amplifier with SAE high, its completion devices off and its drains brought out as ports (made by scripts/sa_integration.py from cells/sense_amp.spice). The copy is needed because the amplifier as built, with SAE held high, discharges both drains and the tail to VSS. The drains are held half way between the supply and the release level. They fall at a roughly steady rate, so the midpoint stands for the input pair's bias over the integration. The bench runs .noise from one input to the differential drain voltage and integrates the input-referred spectrum from 1 kHz up to the noise bandwidth of a boxcar integration over the phase, 1/(2t). The resistors that hold the drains and those in series with the inputs are noiseless, so only the amplifier's devices count. The amplifier uses only sg13_lv devices, and every noise figure came out positive.

| Corner | Release level | Integration | Noise bandwidth | Drain hold | AND mode (VDD - 0.12 V) | NOR mode (VDD - 0.4 V) | Density at 10 MHz, AND / NOR |
|---|---|---|---|---|---|---|---|
| typical, 1.2 V, 27 C | 304 mV | 304 ps | 1.65 GHz | 0.752 V | 236 uV rms | 248 uV rms | 7.6 / 7.8 nV/rtHz |
| slow, 1.08 V, -40 C | 393 mV | 378 ps | 1.32 GHz | 0.737 V | 203 uV rms | 232 uV rms | 7.1 / 7.6 nV/rtHz |

Both rows are from the schematic at commit 31b39f4. The typical row is from the command that `make sa-noise` calls, `signoff sim signoff/blazerow.toml sa_noise --corner typical --samples 0 --out build/run-sa-noise`, and the slow row from `signoff sim signoff/blazerow.toml sa_noise --corner slow --at temp=-40 --samples 0 --out build/run-sa-noise-slow`. The slow corner integrates longer, so its bandwidth is narrower, and with its slightly lower density this gives the lower figures.

The hold level matters little over most of the fall. The average of the faster drain over the integration is higher than the midpoint (0.83 V at typical), because the drains stay at the supply while SAE rises. Copies of the typical deck with the hold set by hand to 0.83 V and 1.0 V gave 231 uV and 233 uV rms in AND mode. At 0.6 V the AND-mode pair is close to triode, its gain drops by about a fifth and the figure rises to 332 uV. Flicker noise (510 nV/rtHz at 1 kHz at typical) is included. In the spectrum of the typical run, everything below 10 MHz makes up about 5% of the noise power.

The bench's inputs sit behind 1 kOhm, so it does not reproduce the kickback that SAE puts on the lines in the macro. At about 0.25 mV rms the noise is more than 20 times below the amplifier's offset sigma (6.46 mV on the offset bench, typical, 30 samples), and in quadrature it adds less than 0.01 mV to it, so offset and not noise sets the sensing margin.

## Sensing

At sense enable every bitline level must sit on the right side of its reference, far enough to beat the amplifier's offset, and the amplifier must then carry its decision to the outputs. In the sign-off run of commit f7f7e00 the compute bench's closest level was 93.9 mV from its reference (fs, 85 C, extracted column). The margin row subtracts five of the specification's 8 mV sigmas and reports 53.9 mV. The amplifier measures 6.46 mV sigma on the offset bench (typical, 30 samples), and five of those leave 61.6 mV. These figures hold only with every replica group holding n = 0, 1, 1 and 2, as the compute bench's data gives, and data that gives a whole group the same pair of bits moves its references, sits closer and is not run. The column model's estimate for the amplifier in the macro, with its own SAE edge, is 6.26 mV in AND mode at typical and at most 9.19 mV (AND mode, fast) at any corner (see Column model).

The sensing bench of the same run holds one replica group with its four columns (n = 0, 1, 1 and 2), the extracted column and the other blocks as schematics.

| Corner | dv1 at -40 C | closest at -40 C | dv1 at 85 C | closest at 85 C |
|---|---|---|---|---|
| typical, 1.2 V | 250.0 mV | 111.6 mV | 223.8 mV | 100.8 mV |
| slow, 1.08 V | 245.4 mV | 114.3 mV | 214.6 mV | 103.2 mV |
| fast, 1.32 V | 264.6 mV | 108.8 mV | 249.1 mV | 100.3 mV |
| sf, 1.08 V | 230.8 mV | 90.9 mV | 198.3 mV | 85.1 mV |
| fs, 1.08 V | 264.4 mV | 119.6 mV | 226.9 mV | 102.3 mV |

No output was wrong at any of these points. With 30 mismatch samples of the read ports, replica ports, SAE chain and amplifiers at sf, the closest level was 65.9 mV at 85 C and 67.5 mV at -40 C, and no output was wrong in any sample.

The lowest pair of inputs in the macro is the n = 2 line against REF_NOR, about 0.6 and 0.75 V at SAE at slow, -40 C. The read ports keep conducting while SAE is high, and with the kickback of SAE both lines fall under threshold within a few hundred picoseconds. The amplifier built first, without completion devices, stalled there with the right split on its drains and kept its old output (double-tail stall note). The completion devices now finish that decision, and the compute bench passes at every corner and at slow, 1.32 V, -40 C (doc/crossings.md).

## Column model

model/column.sv is a real-number SystemVerilog model of one read column with its share of a replica group, the SAE chain, both amplifiers and the output logic. It is meant for system simulation and for records far longer than a transistor run, and it runs in Icarus. Between input events every line follows a closed-form solution, so one cycle costs a handful of events.

A read bitline with n conducting cells and m leaking unselected cells that store 0 falls as

    dV/dt = -n * s_n * (1 + lambda_n * (V - VDD)) - m * k_leak

from VDD plus a small lift that precharge-off couples onto it (about 13 mV at typical), starting a fitted lag after the wordline's 50% point. The AND and NOR replica lines follow the same law with one port each, started by the dummy wordline. SAE rises a fixed delay after the dummy wordline. At SAE each amplifier compares its line with its reference, plus its own offset, and its output settles after t0 + tau * ln(1 V / |dV|). The output logic adds one more delay for AND, NAND, OR and NOR, and another for XOR.

Every constant comes from block runs that benches/model.py makes at the corner being judged, through the netlists that signoff provides (the extracted column included). The column block gives s_n, lambda_n, the lag, the lift and the leakage from lines with one and two conducting cells and with 14 leaking cells. The timing block gives the dummy wordline and SAE delays and the two reference lines, with all four replica groups and the 32 amplifiers in place. The amplifier block drives each amplifier pair with copies of those lines, moved so that at SAE they sit 15, 40 or 100 mV from the reference, and gives t0, tau and the logic delays. A case whose output keeps the wrong side it started on, because its line and reference cross after SAE, is left out of the fit and counted as amplifier_unmoved. Every corner of the design gives 0, and a faulty reference line gives more. The model's parameter file lists every constant.

The amplifier offset is an estimate from threshold sensitivities, not a Monte Carlo run. Every device of the amplifier has its threshold moved by +1 mV and -1 mV in its own copy of the subcircuit, and the split of the latch nodes is compared with that of a 1 mV input. The input-referred shifts are weighted by the kit's threshold mismatch (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of the gate area) and added in quadrature. Mobility and size mismatch are left out. Each amplifier is driven by a copy of the macro's own SAE chain, so the estimate sees the macro's SAE edge, which the offset bench (one inverter into 10 fF) does not. In the sign-off run of commit f7f7e00 it gave these sigmas.

| Corner | AND mode | NOR mode |
|---|---|---|
| typical | 6.26 mV | 5.44 mV |
| slow | 5.33 mV | 5.25 mV |
| fast | 9.19 mV | 6.19 mV |
| sf | 5.37 mV | 5.30 mV |
| fs | 7.33 mV | 5.69 mV |

The StrongARM that the macro had before gave 14.7 mV (AND mode) at typical and 22.1 mV at sf in the same estimate. The offset bench gives 6.46 mV at typical with 30 samples, close to the estimate at typical.

Model against transistors. The model bench simulates one replica group with four columns that hold (1, 1), (0, 1), (1, 0) and (0, 0) in rows 0 and 1, every amplifier output starting on the wrong side, and takes the time from the later read wordline to the last output edge. The model runs the same slice. Figures are from the model bench at every corner in the sign-off run of commit f7f7e00 (`make model` runs the same), with the extracted column.

| Corner | Model | Transistors | Error |
|---|---|---|---|
| typical | 1.283 ns | 1.289 ns | 0.5% |
| slow | 1.867 ns | 2.083 ns | 10.4% |
| fast | 1.056 ns | 1.010 ns | 4.5% |
| sf | 1.499 ns | 1.595 ns | 6.0% |
| fs | 1.695 ns | 1.700 ns | 0.3% |

The slice has no decoder or controller in its path and starts its read enable from a buffer, so its access is shorter than the compute bench's at slow (2.08 ns against 2.21 to 2.31 ns). In the CI run of commit 16b78e2 the model gave 1.896 ns at slow, and against the compute bench's access at slow, -40 C in the same run (2.334 ns) the model is 18.8% short, so the model_agreement row is missed against the macro and stays pending (review-F2). The model is fast at slow and sf because its amplifier block does not reproduce the late decisions of the NOR-mode amplifier on the n = 2 line, which wait for the completion devices there. Held inputs in the amplifier block once made the model 8.5% fast at slow, which moving inputs corrected.

Long records. With each corner's parameters the model writes eight patterns (all 0, all 1, a checkerboard and five seeded random fills) into all 16 rows, then computes every pair of rows, every row with itself, and reads every row, 1,344 cycles and 16 columns with offsets drawn from fixed seeds. It gave no wrong output at any corner. The closest amplifier input to its reference at SAE, signed by the side it must be on and with its drawn offset, was 64.3 mV at sf and 76 to 84 mV elsewhere (sign-off run of commit f7f7e00).

## Controller

rtl/controller.sv has a self-checking testbench (benches/controller_tb.sv) that runs the controller RTL in Icarus inside the macro's logic (clock gate, input latches, decoders, row drivers, dummy wordlines, precharge hold, write drivers and the isolation of the outputs, with the delays fitted at typical) around sixteen column models and a reference memory. Fixed-seed sequences run 8,035 cycles of reads, computes, writes and idle cycles, 190 power-downs in all three modes (86 of them with the clock stopped, 157 mode changes between power-downs) and 84 resets (36 released with PD_REQ high), with A, B, D and OP changing at the hold limit and settling one setup time before the edge. About 455,000 checks cover every output word at the access time and again at the next SAE, the array contents (read back after every deep and light sleep, rewritten after every shut-down), the wordline selection, wordlines rising only while CLK is high, precharge never on together with a read wordline, READY, PG_EN, ISO, SLEEP and SHUT in every phase, ISO never high in light sleep, and no edge of the gated clock in a power-down. Earlier it found one fault in the circuit, precharge turning off 10 to 18 ps after the wordlines rose, which was mended in the dummy wordline block.

The power-down state is two flip-flops with asynchronous set and reset, so that a reset while PD_REQ is high keeps the macro in the requested mode. Yosys does not map such a flip-flop onto the kit's cells by itself, so the synthesis script maps it onto sg13g2_sdfbbp_1 with the scan pins tied low. With the three operation latches the controller keeps to five sequential cells, 40 cells and 509.8 um2 in all.

## Area

The read column (16 cells and the RBL precharge) is drawn and measures 6.30 x 44.17 um, 278.3 um2 (signoff's column.area_um2 in `signoff run signoff/column.toml`). The bit cell pitch is 6.30 x 2.62 um, 16.5 um2. The row height is set by the two 1 um read-port gates in series, and the column is wider than it needs to be because RBL keeps 1 um from the supply tracks on either side.

![Drawn read column](figures/column_layout.png)

The rest of the macro is not drawn, so its area is an estimate (`make area`). The array is the drawn column sixteen times, 4,453 um2. Every thin-oxide block is counted at the kit's standard-cell density, which the synthesised controller gives as 1.92 um2 per um of device width (509.8 um2 of standard cells for 265.3 um of width). The header's thick-oxide devices are counted at their own finger pitch (width times the 0.45 um gate and 0.38 um of diffusion), which with its drivers gives 1,579 um2. The periphery then comes to 5,730 um2, of which the 32 sense amplifiers take 1,961 um2 and the header 1,579 um2, and array and periphery add up to 10,182 um2. This leaves out the wiring between blocks and the supply and pin rings. With the periphery other than the header placed at 70% utilisation, as a standard-cell block usually is, the macro comes to about 12,000 um2.
