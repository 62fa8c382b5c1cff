# Access time at slow grew behind the header

With the periphery on VDDP behind the header, the compute bench at slow, 85 C gave 0 errors and 57.4 mV of margin, but 2.47 ns of access against 2.31 ns at sign-off. The growth allowed is 3 %, so at most 2.379 ns at 85 C and 2.276 ns at -40 C.

## Where the time went

The slowest cycle was split from the bench's own waveforms (CLK to the later RWL, RWL to SAE, SAE to the last output edge on any pin). RWL to SAE is where it was at sign-off in every run (1.037 ns at 85 C, 0.849 ns at -40 C). All of the loss sits after SAE, and the last output is now a NOR pin rising (cycle 4), where at sign-off it was an XOR pin.

Two things came with the header and act on that part of the cycle:

- the pin drivers, which had become NOR2 gates of their input and ISO, with two 1 um PMOS in series in every pull-up and more gate load on the line that drives them (1.3 um against 0.8 um)
- VDDP droop while the amplifiers and the pins switch, about 31 mV under VDD between SAE and the last output at 85 C (55 mV at its lowest over the cycle, 7.2 mV at SAE)

Attempt 2 below, which takes the series device out of each driver, gave back 69 ps at 85 C. Holding VDDP up with 150 pF of MIM capacitor (100000 um2, a diagnostic only, started charged) gave back another 48 ps and left VDDP 10 mV under VDD between SAE and the last output. So the pin drivers set most of the loss and the droop the rest. The 43 ps left over with both removed we take to come from the heavier driver inputs, which was not separated.

## Attempts

Every run is `signoff sim signoff/blazerow.toml compute --corner slow --at temp=T --samples 0` unless named otherwise. Attempt 1 and both diagnostics ran in scratch copies of the tree.

| Attempt | Access at 85 C | Access at -40 C | SAE to last output, 85 / -40 C | VDDP under VDD at SAE / lowest, 85 C |
|---|---|---|---|---|
| 0. Header tree as integrated | 2.470 ns | not run | 1.433 ns / not run | 7.2 / 55.5 mV |
| 1. ISO device moved to the VDDP side of each pull-up | 2.446 ns | not run | 1.408 ns / not run | 7.2 / 55.3 mV |
| 2. One 6 um ISO switch per column feeding single 0.8 um pull-ups, 0.4 um pull-downs, wider XOR pre-driver | 2.401 ns | 2.348 ns | 1.364 / 1.498 ns | 7.2 / 55.2 mV (7.3 / 56.6 mV at -40 C) |
| 3. Attempt 2 with 0.6 um output pull-ups in the amplifier and a 0.45 um NORB pull-down stack | 2.389 ns | 2.334 ns | 1.351 / 1.487 ns | 7.2 / 55.2 mV (7.3 / 56.6 mV at -40 C) |
| Diagnostic: attempt 2 with 150 pF of MIM on VDDP | 2.353 ns | not run | 1.319 ns / not run | 3.3 / 11.8 mV |

Errors were 0 in every completed run, and the margin stayed at 57.2 to 57.5 mV at 85 C (67.6 mV at -40 C in attempts 2 and 3). The light-sleep current of attempt 3 is 2.21 uA (`signoff sim signoff/blazerow.toml light_sleep --corner fast --samples 0`). Its offset sigma is 6.46 mV over 30 samples at typical (`signoff sim signoff/blazerow.toml offset --corner typical --samples 30 -j 2`), under the 6.5 mV that the offset budget allows. The offset of the tree before attempt 3 was not rerun for comparison. The light-sleep current of the earlier attempts and the wake-up surge of any attempt were not run, and the header is the integrated one in all of them, with no capacitor added (1579 um2 of devices by the area estimate).

A first try of the diagnostic capacitor from 0 V failed the bench, because VDDP charged too slowly after the start for the first SAE to fall in its window. The capacitor was then given an initial condition at VDD.

Attempt 1 keeps the series device but puts the static ISO device next to VDDP and the late input next to the pin, so the node between them stays charged. Attempt 2 goes further. The five pull-ups of a column share one ISO switch, which is on whenever VDDP is up and so costs no light-sleep current whatever its width, and each pull-up is a single device again.

## Where it stands

Attempt 3 stands, with the header unchanged. It is still 10 ps over at 85 C and 58 ps over at -40 C. In attempt 3 the last output of cycle 4 is an OR pin falling at both ends. Its ORB line rises through two 0.4 um PMOS in series (the one on SL and the one on OR), and at -40 C it waits for the NOR-mode amplifier's slow decision on a two-cell line. The wider output pull-up also loads reset_bar, which drives the OR line's pull-down through reset, so part of what attempt 3 won on the NOR pin it may have lost on the OR pin.

The next steps we see are a wider ORB pull-up stack, stronger reset and set inverters behind the output pull-downs (minimum width today, and every VDDP device leaks in light sleep, where 0.8 uA of headroom is left), and a MIM capacitor on VDDP sized against its area. The diagnostic shows what the whole droop is worth (48 ps at 85 C), but a capacitor that takes most of it away would be many times the macro's 10136 um2.
