* sense-enable chain; its tracking node falls through copies of the read-port stack, so its delay follows the read current
.subckt sae_chain DWL ISO SAE VDD VSS

* tracking stage
* X is precharged while DWL is low and falls through six read-port stacks when
* DWL rises. Six stacks on X make the tracking stage about 40% of the delay at
* typical and average out the mismatch of any one stack.
XTP X DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ restores X well inside the low phase
XTW0 X DWL XM0 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ the cell's read port, wordline device
XTD0 XM0 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ the cell's read port, storage device
XTW1 X DWL XM1 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD1 XM1 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTW2 X DWL XM2 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD2 XM2 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTW3 X DWL XM3 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD3 XM3 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTW4 X DWL XM4 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD4 XM4 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTW5 X DWL XM5 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD5 XM5 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* skew keeper
* The buffers below rise through PMOS and have short channels, so against the read
* current they are fast at sf and when hot, and without this device the drop at
* SAE fell to 168 mV at sf, 85 C.
* This always-on PMOS feeds X with a current that grows as X falls and that is
* large against the ports where the PMOS is strong against the NMOS, so the
* tracking stage slows down there and makes up for the buffers. At X = VDD/2 it
* carries 0.55 of the six stacks' current at typical, 0.42 at fs, -40 C and 0.69
* at sf, 85 C. It must stay well under 1 at every corner, or X stalls above the
* detector's threshold and SAE never rises. Long, so its current follows
* temperature like the ports'; it carries no current in light sleep (X at VDD).
XTK X VSS VDD VDD sg13_lv_pmos w=1.15u l=1u ad=0.391p as=0.391p pd=2.98u ps=2.98u

* buffer to 32 amplifiers
XB1N Y X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB1P Y X VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u    $ leaks 5 nA in light sleep at fast
XB2N Z Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB2P Z Y VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB3N SAE Z VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ 32 tails of 1 um and 150 um of wire
XB3P SAE Z VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* isolation clamp
* SAE reaches the latch control on VDD, so it is held low while VDDP is off.
XSC SAE ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire: SAE spans 16 columns
CX X VSS 0.3f
CY Y VSS 0.3f
CZ Z VSS 0.5f
CSAE SAE VSS 40f
.ends
