* input latch gate: open only while CLK, DWL, DWWL and SAE are all low
.subckt latch_control CLK DWL DWWL SAE LAT LATB VDD VSS

* NOR4
* CLK alone closes the latches at the rising edge, so its pull-down is the
* widest. The other three hold them closed until the array is quiet again.
XN1 LAT CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u    $ closes the latches within 0.2 ns of the edge at slow, with CLK_G a pass gate behind the pin
XN2 LAT DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN3 LAT DWWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN4 LAT SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1 P1 CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP2 P2 DWL P1 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP3 P3 DWWL P2 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP4 LAT SAE P3 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* complement
XBN LATB LAT VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u    $ 24 pass gates and wire
XBP LATB LAT VDD VDD sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u    $ the pass PMOS close on LATB, so it rises as fast as LAT falls

* wire
CLAT LAT VSS 10f
CLATB LATB VSS 10f
.ends
