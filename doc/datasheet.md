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

The figures come from the compute bench with the extracted column, in the sign-off run of commit 9995c5c (`bash .ci/run`). Access runs from the later selected read wordline at 50% to the last output at 50%, and clock to output from CLK at 50% to the last output at 50%, each in the slowest cycle.

| Parameter | Typical | Slow, -40 C | Slow, 85 C | Fast |
|---|---|---|---|---|
| setup of A, B, D, OP, PD_REQ before CLK rises | 1 ns | 1 ns | 1 ns | 1 ns |
| hold of A, B, D, OP after CLK rises | 0.2 ns | 0.2 ns | 0.2 ns | 0.2 ns |
| access time, RWL to last output | 1.17 ns | 1.94 ns | 2.00 ns | 0.91 ns |
| clock to output | 1.54 ns | 2.55 ns | 2.60 ns | 1.18 ns |

CLK is high and low for 5 ns each at 100 MHz.

A write raises the write wordline of row A during the high phase of CLK. The row's footer turns off while it is written, so the cell flips without fighting its own pull-down.

## Curves

### Line levels at sense enable

The figure gives the four read lines and the two references of one replica group at the moment SAE rises, as their drop below VDD, at every corner and both temperature ends. The selected two rows hold no, one, one and two conducting cells on the four columns (n = 0, 1, 1, 2). A line with n = 0 must stay above REF_AND, a line with n = 1 must lie between REF_AND and REF_NOR, and a line with n = 2 must fall below REF_NOR. The number over each corner is the smallest of these gaps. At every corner it is the n = 1 line against REF_NOR, and it is smallest at sf, 85 C with 82.8 mV, where the sensing_closest row asks for 60 mV. REF_AND sits about 0.47 and REF_NOR about 1.45 one-cell drops below VDD at every corner, so the levels move together as the read current changes.

![Read line and reference levels at SAE](figures/levels_at_sae.png)

The runs are those of `make sensing`, that is `signoff sim signoff/blazerow.toml sensing --corner typical,slow,fast,sf,fs --at temp=-40,85 --samples 0 -j 2 --out build/sensing`, with the extracted column and the other blocks as schematics. `make levels-plot` draws the figure from them.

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
