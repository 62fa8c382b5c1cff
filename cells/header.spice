* periphery supply switch: thick-oxide PMOS header from VDD to VDDP, turned on in two stages
.subckt header SLEEP VDDP VDD VSS

* wake
XWN WAKE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWP WAKE SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* first stage
* A narrow header charges VDDP from zero. Its saturation current at fast sets
* the wake-up surge, and at slow it must bring VDDP to the detector's threshold
* in about 3 ns.
XSN GATE_START WAKE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ 0.4 pF of thick-oxide gate in about a nanosecond at slow
XSP GATE_START WAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XHS VDDP GATE_START VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20 ad=38p as=41p pd=207.6u ps=228.2u

* VDDP detector
* Trips at about 0.8 of VDD, well above any droop in operation. Its input is
* a gate, so a collapsed VDDP draws nothing from VDD here.
XDN LOW VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDP LOW VDDP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUN UP LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XUP UP LOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second stage gate, NAND2 of WAKE and UP, then two inverters
* VDDP is within a fifth of VDD when the main header turns on, so its gate can
* fall fast without a second surge. The last stage moves 3.3 pF of gate in
* about a nanosecond at slow. The drivers are held narrow where they sit off
* with VDD across them in sleep or in operation.
XMN1 MAIN_OFF WAKE MM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 MM UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP1 MAIN_OFF WAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP2 MAIN_OFF UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XON MAIN_ON MAIN_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XOP MAIN_ON MAIN_OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGN1 GATE_MAIN MAIN_ON GM VSS sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u    $ stacked, so it leaks about 5 nA with VDD across in sleep
XGN2 GM MAIN_ON VSS VSS sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XGP GATE_MAIN MAIN_ON VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ turn-off on entry has a cycle to spare

* main header
XHM VDDP GATE_MAIN VDD VDD sg13_hv_pmos w=1600u l=0.45u ng=160 ad=304p as=307p pd=1661u ps=1681u

* wire
CWAKE WAKE VSS 0.5f
CLOW LOW VSS 0.3f
CUP UP VSS 0.3f
CMAIN_OFF MAIN_OFF VSS 0.3f
CMAIN_ON MAIN_ON VSS 0.5f
.ends
