# One-cell drop under the sensing window at sf, 85 C

The SAE chain times the read. Its node X falls through a copy of the read-port stack when the dummy wordline rises, and three inverters then drive SAE into the 32 amplifiers. At sf, 85 C (the memory corner at its other temperature end) the sensing bench gave a one-cell drop of 168.5 mV at SAE, under the 180 mV floor of the sensing budget, and the closest level sat 72.1 mV from its reference. At fs, -40 C the drop was 268 mV.

We measured each step of the chain at six corners. The tracking stage (DWL to X at VDD/2) was only about a third of the delay, and the drop it gave stayed between 66 and 107 mV everywhere. The other two thirds come from the buffers, and the drop they add is their delay times the bitline's slope, which ran from 97 mV at sf, 85 C to 191 mV at fs, -40 C. Two of the three buffer edges rise through PMOS, so the buffers are quick at sf and slow at fs, while the read current does the opposite. The read ports are long (1 um) and lose about 30% of their current from -40 to 85 C, against about 15% for the short-channel buffers, so every corner also lost about 40 mV from cold to hot.

A larger tracking share alone did not close it. With six times the capacitance on X (an ideal capacitor, as a test) the drop still spread by a factor of 1.47 between fast, -40 C and sf, 85 C, because the buffer part kept its spread. Skewing the detector towards its NMOS or PMOS, upsizing the buffers, a feedback device on X and a single-stage driver (SAE edge of up to 650 ps) did no better.

## Fix

The tracking stage now has six read-port stacks in parallel, which averages their mismatch, and an always-on PMOS (1.15/1 um) feeds X. Its current grows as X falls, and it is largest against the ports where the PMOS is strong against the NMOS and when hot, so X slows down just where the buffers are quick. At X = VDD/2 it carries 0.55 of the ports' current at typical, 0.42 at fs, -40 C and 0.69 at sf, 85 C (DC operating points of the stacks at each corner). It must stay well under 1 at every corner, otherwise X stalls above the detector's threshold and SAE never rises. The first two inverters went from 0.3/0.6 and 1/2 um to 0.6/1.2 and 1.5/3 um, and SAE's driver is unchanged.

The sensing bench now also starts the chain in its idle state (`.ic` on X, Y, Z and SAE). With a larger X the chain's start from zero fired SAE at time zero and left the lines up to 0.2 V above the supply when the read began.

## Figures

Sensing bench, one replica group and four columns, `signoff sim signoff/blazerow.toml sensing --samples 0 --corner CORNER --at temp=T` (the crossings with `--at vdd=V` at the temperature of the corner). Before is the chain and bench as they were; after is the chain above. The closest level is the smallest of the four distances of a line from its reference.

| Corner | Temp (C) | dv1 before (mV) | t_dev before (ps) | closest before (mV) | dv1 after (mV) | t_dev after (ps) | closest after (mV) |
|---|---|---|---|---|---|---|---|
| typical | -40 | 245.2 | 465 | 114.1 | 256.8 | 486 | 107.4 |
| typical | 27 | 223.2 | 517 | 102.2 | 242.2 | 557 | 101.8 |
| typical | 85 | 206.2 | 568 | 92.8 | 239.2 | 642 | 97.2 |
| slow | -40 | 225.0 | 721 | 109.5 | 251.6 | 792 | 110.2 |
| slow | 85 | 185.1 | 843 | 89.4 | 225.9 | 988 | 99.8 |
| fast | -40 | 272.3 | 336 | 112.9 | 276.9 | 346 | 104.3 |
| fast | 85 | 243.4 | 428 | 92.1 | 274.8 | 483 | 96.7 |
| sf | -40 | 212.0 | 602 | 86.8 | 236.5 | 658 | 87.1 |
| sf | 85 | 168.5 | 694 | 72.1 | 209.0 | 823 | 82.1 |
| fs | -40 | 268.5 | 572 | 115.9 | 271.1 | 580 | 114.3 |
| fs | 85 | 220.6 | 680 | 93.0 | 240.9 | 731 | 97.9 |
| slow, 1.32 V | -40 | 244.3 | 466 | 115.0 | 275.2 | 512 | 121.0 |
| fast, 1.08 V | 85 | 201.3 | 564 | 80.6 | 223.3 | 621 | 81.5 |

The drop now lies between 209 and 277 mV, against 168 to 272 mV before. SAE comes later wherever the drop was low: 145 ps at slow, 85 C and 129 ps at sf, 85 C. The compute bench's access time of 1.88 ns at slow was not rerun.

With 30 mismatch samples at sf (`make mismatch`, which runs `signoff sim signoff/blazerow.toml sensing --corner sf --at temp=-40,85 --samples 30 -j 2`), the closest level was at least 70.5 mV from its reference at -40 C and 71.0 mV at 85 C, and no output was wrong. The same samples had given 63.1 mV and 55.8 mV with the old chain.

| Figure (mV) | -40 C min | mean | sigma | 85 C min | mean | sigma |
|---|---|---|---|---|---|---|
| dv1 | 220.3 | 235.6 | 9.2 | 195.0 | 207.9 | 7.3 |
| n = 0 above REF_AND | 103.7 | 111.5 | 4.0 | 89.6 | 96.8 | 3.5 |
| n = 1 below REF_AND | 109.3 | 126.2 | 9.9 | 96.2 | 108.3 | 7.3 |
| n = 1 above REF_NOR | 70.5 | 84.4 | 8.3 | 71.0 | 79.9 | 6.2 |
| n = 2 below REF_NOR | 115.9 | 144.2 | 13.7 | 95.6 | 117.3 | 10.1 |
| closest | 70.5 | 84.4 | 8.3 | 71.0 | 79.9 | 6.2 |

Power-down leakage at fast rose from 1.770 to 1.841 uA in the per-block deck (`signoff sim signoff/blazerow.toml leakage --corner fast`). The timing group went from 133.7 to 173.5 nA: each of the six stacks has its wordline device off with the full supply across it, and long devices leak more in this kit. The output logic went from 288.1 to 318.8 nA only because the amplifiers came out of the deck's start-up with the other data latched (Y_AND0 low instead of high), so that part depends on the last read and not on the chain. The retention bench at fast (`signoff sim signoff/blazerow.toml retention --corner fast`) now measures 1.85 uA against the 2 uA limit, with no bit lost, against 1.78 uA before. Gating both devices of each tracking stack with DWL would stack them in power-down; it was not tried here.

## With the extracted column

The figures above are on the column's schematic with estimated wire loads. With the drawn column extracted, and the replica matched to it (replica note), the sensing bench (`signoff sim signoff/blazerow.toml sensing --samples 0 --corner CORNER --at temp=T`) gives the following.

| Corner | Temp (C) | dv1 (mV) | t_dev (ps) | closest (mV) |
|---|---|---|---|---|
| typical | -40 | 241.3 | 482 | 108.4 |
| typical | 85 | 222.6 | 638 | 98.3 |
| slow | -40 | 235.9 | 786 | 111.5 |
| slow | 85 | 210.7 | 983 | 100.9 |
| fast | -40 | 260.0 | 344 | 105.3 |
| fast | 85 | 256.9 | 481 | 97.6 |
| sf | -40 | 222.1 | 654 | 87.9 |
| sf | 85 | 195.5 | 819 | 82.8 |
| fs | -40 | 253.5 | 575 | 116.4 |
| fs | 85 | 223.8 | 727 | 99.6 |

With 30 mismatch samples at sf (`make mismatch`) the closest level was 64.9 mV at -40 C and 63.3 mV at 85 C, and no output was wrong.
