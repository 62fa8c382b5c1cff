* write driver: pulls WBL (D = 0) or WBLB (D = 1) low while WEN is high, both lines idle high
.subckt write_driver D WEN WBL WBLB VDD VSS

* data inverter
XIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP DB D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ off with a high pin in power-down; DB has until WEN rises

* WBL = not (WEN and DB)
* Both stacks share a footer on WEN, so with WEN low the line on the data side
* still sees two devices off in series and leaks about a quarter as much.
* Three devices of 1.2 um in series pull as hard as the two of 0.8 um did.
XAN1 WBL WEN AN VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XAN2 AN DB FT VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XAP1 WBL WEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XAP2 WBL DB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* WBLB = not (WEN and D)
XBN1 WBLB WEN BN VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XBN2 BN D FT VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XBP1 WBLB WEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBP2 WBLB D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* shared footer
XFT FT WEN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u    $ carries one line at a time

* wire
CDB DB VSS 0.2f
.ends
