* glitch-free clock gate: EN is taken while CLK is low and CLK_G = CLK and the taken EN
.subckt clock_gate CLK EN CLK_G VDD VSS

* enable complement
XEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XEP ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* set and reset pulses
* SET = not CLK and EN and not HELD, RESET = not CLK and not EN and HELD. Each
* pulse only fires while its latch state is the wrong one, so with EN steady
* neither node moves when the clock runs, and a clock running through power-down
* switches no node here. CLK sits on the PMOS next to VDD and on an NMOS whose
* drain is held low by another, for the same reason.
XSN1 SET CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN2 SET ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN3 SET HELD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSP1 SP1 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XSP2 SP2 ENB SP1 VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XSP3 SET HELD SP2 VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XRN1 RESET CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN2 RESET EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN3 RESET HELDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP1 RP1 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XRP2 RP2 EN RP1 VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XRP3 RESET HELDB RP2 VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* enable latch, cross-coupled NOR2
XHN1 HELD RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XHN2 HELD HELDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XHP1 HM RESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XHP2 HELD HELDB HM VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBN1 HELDB SET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XBN2 HELDB HELD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XBP1 BM SET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XBP2 HELDB HELD BM VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* CLK_G = CLK and HELD; CLK on the NMOS next to VSS
XGN1 CLK_GB HELD GM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN2 GM CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP1 CLK_GB HELD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP2 CLK_GB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XON CLK_G CLK_GB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ latch_control's NOR4 and five clock pins of the controller
XOP CLK_G CLK_GB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire
CSET SET VSS 0.2f
CRESET RESET VSS 0.2f
CHELD HELD VSS 0.3f
CHELDB HELDB VSS 0.2f
CCLK_GB CLK_GB VSS 0.3f
CCLK_G CLK_G VSS 5f
.ends
