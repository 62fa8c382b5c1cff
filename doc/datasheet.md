# blazerow datasheet

blazerow is a 16 x 16 SRAM macro with 9T cells on IHP SG13G2 (sg13_lv devices). It reads and writes one 16-bit word per cycle, and in a compute cycle it returns AND, NAND, OR, NOR and XOR of two stored words on five output buses. A retention power-down keeps all 256 bits on a clamped cell ground, and the macro is ready again on the first rising clock edge after release.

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
| READY | output | high when the macro accepts operations |
| Y_AND[15:0] | output | AND of rows A and B; in a read, the word in row A |
| Y_NAND[15:0] | output | NAND of rows A and B; in a read, its complement |
| Y_OR[15:0], Y_NOR[15:0], Y_XOR[15:0] | output | OR, NOR and XOR of rows A and B |

Every output drives up to 10 fF. In a compute with A equal to B only one row is read, and the outputs are still correct (OR equals AND, NOR equals NAND, XOR is 0).

## Operation

Inputs are sampled on the rising edge of CLK. The macro catches A, B and D in input latches that close at the rising edge and stay closed until the wordlines and the sense enable are low again, so a host may change its inputs once the hold time has passed. The compute bench holds every synchronous input for 0.2 ns after the edge, then drives its complement, and applies the next value only 1 ns before the next edge, so every cycle it runs checks both the hold and the setup time. PD_REQ and RST_N act without the clock and must not glitch. Outputs of a read or compute are valid one clock-to-output time after the rising edge and hold until the sense enable of the next read or compute.

![Timing diagram of a write, a compute, a read, power-down and wake-up](figures/timing.png)

The diagram is drawn from simulation at typical, 1.2 V, 27 C, with the extracted column, and every trace is on the same scale from 0 to VDD. Dotted lines mark the rising edges of CLK, and each panel keeps its run's own time axis. The write, compute and read panels are cycles 0, 4 and 9 of the compute bench in its typical run of `make access-runs` (`signoff sim signoff/blazerow.toml compute --corner typical --at temp=27 --samples 0 --out build/run-access/typical`). The power-down panel comes from `scripts/pd_entry_run.py`, which runs the macro from reset through one compute into power-down on the models and cells of the retention run, and the wake-up panel is the retention bench's late release (`signoff sim signoff/blazerow.toml retention --corner typical --at temp=27 --out build/run-retention`). `make timing-run` makes both runs and `make timing-plot` draws the diagram. The OP rows show the bench's input timing: OP takes its next value 1 ns before the edge and turns to its complement 0.2 ns after it.

A write (OP = 3) raises the write wordline of row A (WWL0) 0.43 ns after CLK rises, and it falls again with CLK. The row's footer turns off while it is written, so the cell flips without fighting its own pull-down. The read bitlines stay precharged (PRE_B low) and the outputs keep their last value.

A compute (OP = 2) turns the read precharge off (PRE_B rises at 0.31 ns) and raises the read wordlines of rows A and B together at 0.40 ns. The dummy wordline rises with them and starts the SAE chain, so SAE rises at 0.97 ns, when the read lines have dropped by about one cell drop (see Line levels at sense enable below). The amplifiers latch and the outputs follow, here Y_AND0 at 1.34 ns. The wordlines and SAE fall with CLK, and precharge turns on again at 5.61 ns, after every wordline is low. The outputs hold until the next SAE.

A read (OP = 1) runs exactly as a compute with only row A's wordline, so RWL5 stays low and the timing is the same. Y_AND carries the word and Y_NAND its complement.

Power-down is requested with PD_REQ, which here rises 0.2 ns after the compute's edge and is sampled on the next edge (15 ns). The compute in flight finishes normally. On the sampling edge READY falls at 15.27 ns and PG_EN at 15.29 ns, which opens the power gate, and precharge turns off (PRE_B high at 15.52 ns), so the read bitlines float down and stop leaking. VGND stays near 0 V over the 12 ns shown, because it rises to the clamp level only over microseconds as the array leaks into it. The clock may keep running, and OP is ignored while READY is low.

The wake-up panel starts in power-down, from the levels of an operating point with the power gate open. PD_REQ falls 0.2 ns after the edge at 15 ns, which is the latest release for its cycle and so the longest wake-up. PG_EN rises at once through gates (15.27 ns), VGND is back at ground within about 0.6 ns, and precharge returns at 15.53 ns. READY rises on the next edge (25.27 ns), and the compute issued on the edge after it (35 ns) runs with the normal timing and gives Y_AND0 at 36.34 ns. The retention bench gives 21.3 ns from release to the last settled output in this run. Note that VGND starts at about 0.42 V in this panel, above the 0.19 V of the operating point that the bench sets as its initial condition.

The timing figures come from the compute bench with the extracted column (the other blocks as schematics), in the runs of `make access-runs` listed below. Access runs from the later selected read wordline at 50% to the last output at 50%, and clock to output from CLK at 50% to the last output at 50%, each in the slowest cycle of the run. Setup and hold are the values the bench applies in every cycle, with no wrong output bit in any run.

| Parameter | Typical, 27 C | Slow, -40 C | Slow, 85 C | Fast, -40 C | Fast, 85 C |
|---|---|---|---|---|---|
| supply | 1.2 V | 1.08 V | 1.08 V | 1.32 V | 1.32 V |
| setup of A, B, D, OP, PD_REQ before CLK rises | 1 ns | 1 ns | 1 ns | 1 ns | 1 ns |
| hold of A, B, D, OP after CLK rises | 0.2 ns | 0.2 ns | 0.2 ns | 0.2 ns | 0.2 ns |
| access time, RWL to last output | 1.17 ns | 1.94 ns | 2.00 ns | 0.74 ns | 0.91 ns |
| clock to output | 1.54 ns | 2.55 ns | 2.60 ns | 0.99 ns | 1.18 ns |
| run | A | B | B | B | B |

Run A is `signoff sim signoff/blazerow.toml compute --corner typical --at temp=27 --samples 0 --out build/run-access/typical` and run B is `signoff sim signoff/blazerow.toml compute --corner typical,slow,fast --at temp=-40,85 --samples 0 -j 2 --out build/run-access/corners`. At slow, 85 C the access time of 2.0002 ns misses the 2 ns stretch goal by 0.2 ps, and it meets the 3 ns limit. Access time at the other corners is given under Curves.

CLK is high and low for 5 ns each at 100 MHz.

## Curves

### Line levels at sense enable

The figure gives the four read lines and the two references of one replica group at the moment SAE rises, as their drop below VDD, at every corner and both temperature ends. The selected two rows hold no, one, one and two conducting cells on the four columns (n = 0, 1, 1, 2). A line with n = 0 must stay above REF_AND, a line with n = 1 must lie between REF_AND and REF_NOR, and a line with n = 2 must fall below REF_NOR. The number over each corner is the smallest of these gaps. At every corner it is the n = 1 line against REF_NOR, and it is smallest at sf, 85 C with 82.8 mV, where the sensing_closest row asks for 60 mV. REF_AND sits about 0.47 and REF_NOR about 1.45 one-cell drops below VDD at every corner, so the levels move together as the read current changes.

![Read line and reference levels at SAE](figures/levels_at_sae.png)

The runs are those of `make sensing`, that is `signoff sim signoff/blazerow.toml sensing --corner typical,slow,fast,sf,fs --at temp=-40,85 --samples 0 -j 2 --out build/sensing`, with the extracted column and the other blocks as schematics. `make levels-plot` draws the figure from them.

### Access time

Access time and clock to output of the compute bench at every corner, with the extracted column and the other blocks as schematics. Solid lines are access time and dashed lines clock to output. The 3 ns limit and the 2 ns stretch goal hold at slow, 1.08 V. Access rises with temperature at every corner, by 0.06 to 0.18 ns from -40 C to 85 C, and the slowest corner is slow, 85 C with 2.00 ns. The skewed corners sit between typical and slow, with sf, 85 C the slower of them at 1.60 ns (clock to output 2.07 ns).

![Access time and clock to output against temperature](figures/access_time.png)

The runs are those of `make access-runs`: runs A and B of the timing table, and `signoff sim signoff/blazerow.toml compute --corner sf --at temp=-40,85 --samples 0 --out build/run-access/sf` and the same with `fs` and `build/run-access/fs`. `make access-plot` draws the figure from them.

## Power-down

PD_REQ high at a rising edge lets the current cycle finish, then drops READY, turns the power gate off and turns precharge off. The cell ground VGND rises until the diode clamp holds it, about 0.18 V at slow, 85 C and 0.26 V at slow, -40 C (retention bench). The periphery stays on VDD in a parked state. When PD_REQ falls the power gate turns on at once through gates and precharge returns together with it. READY rises on the first rising edge after release, and the first operation may be issued on the edge after that.

| Parameter | Figure | Limit | Condition and run |
|---|---|---|---|
| release to first correct compute | 22.3 ns | 30 ns | slow, -40 and 85 C, retention bench, sign-off run of commit 9995c5c |
| release one setup time before an edge, to first correct compute | 13.5 ns | | slow, -40 and 85 C, same run |
| bits lost over power-down, the 3 us leakage hold and wake-up | 0 | 0 | slow, -40 and 85 C, and fast, same run |

## Power

| Parameter | Figure | Limit | Condition and run |
|---|---|---|---|
| supply power in continuous compute at 100 MHz | 0.53 mW | 1.5 mW | typical, power bench, sign-off run of commit 9995c5c |
| supply current in power-down | 1.85 uA | 2 uA | fast, 1.32 V, 85 C, retention bench, same run |

The leakage target (`make leakage`) prints each block's share of the power-down current at the fast corner. In its run with the extracted column the amplifiers took 0.42 uA, the array with its clamp 0.38 uA, the output logic and pin drivers 0.32 uA, the timing blocks (dummy wordlines, SAE chain, replica groups and latch control) 0.17 uA, the controller 0.17 uA and the rest of the periphery 0.37 uA, 1.84 uA in all. The SAE chain's six tracking stacks leak with their full supply across them, which adds about 40 nA against the chain's single stack before.

## Sensing

At sense enable every bitline level must sit on the right side of its reference, far enough to beat the amplifier's offset. The sign-off run of commit 9995c5c gave a closest level of 90.9 mV from its reference in the compute bench (fs, 85 C, extracted column). The margin row subtracts five of the specification's 8 mV sigmas and reports 50.9 mV. The amplifier as built measures 11.2 mV sigma at typical (offset bench, 30 samples, above the specification's 8 mV), and five of those leave 34.9 mV. Both are above the 20 mV that the specification asks for. With 30 mismatch samples of the read ports, replica ports, SAE chain and amplifiers at sf, the sensing bench's closest level was 63.3 mV at 85 C and 64.9 mV at -40 C, and no output was wrong.

## Area

The read column (16 cells and the RBL precharge) is drawn and measures 6.30 x 44.17 um, 278.3 um2 (signoff's column.area_um2 in `signoff run signoff/column.toml`). The bit cell pitch is 6.30 x 2.62 um, 16.5 um2. The row height is set by the two 1 um read-port gates in series, and the column is wider than it needs to be because RBL keeps 1 um from the supply tracks on either side.

![Drawn read column](figures/column_layout.png)

The rest of the macro is not drawn, so its area is an estimate (`make area`). The array is the drawn column sixteen times, 4,453 um2. Every other block is counted at the kit's standard-cell density, which the synthesised controller gives as 1.94 um2 per um of device width (323 um2 of standard cells for 166 um of width). The periphery's 1,529 um of device width then takes 2,972 um2, and with the controller's 323 um2 the periphery comes to 3,295 um2. The 32 sense amplifiers are half of it. Array and periphery add up to 7,748 um2. This leaves out the wiring between blocks and the supply and pin rings. With the periphery placed at 70% utilisation, as a standard-cell block usually is, the macro comes to about 9,160 um2, roughly 101 x 91 um if the periphery keeps to the array's width.
