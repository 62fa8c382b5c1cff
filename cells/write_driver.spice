* write driver: pulls WBL (D = 0) or WBLB (D = 1) low while WEN is high, both lines idle high
.subckt write_driver D WEN WBL WBLB VDD VSS

* data inverter
XIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP DB D VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* WBL = not (WEN and DB)
* The pull-down stack sinks the written cell's pull-up and discharges 16 access
* drains and the wire (about 10 fF) well inside the write pulse.
XAN1 WBL WEN AN VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XAN2 AN DB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XAP1 WBL WEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XAP2 WBL DB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* WBLB = not (WEN and D)
XBN1 WBLB WEN BN VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XBN2 BN D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XBP1 WBLB WEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBP2 WBLB D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* wire
CDB DB VSS 0.2f
.ends
