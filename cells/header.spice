* periphery supply switch: thick-oxide PMOS header from VDD to VDDP, turned on in two stages
.subckt header SLEEP VDDP VDD VSS

* wake
XWN WAKE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWP WAKE SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* first stage
* A narrow header charges VDDP from zero. Its saturation current at fast sets
* the wake-up surge, and at slow it must bring VDDP to the detector's threshold
* in about 3 ns.
XSN GATE_START WAKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP GATE_START WAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XHS VDDP GATE_START VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20 ad=38p as=41p pd=207.6u ps=228.2u

* VDDP detector
* Trips at about 0.8 of VDD, well above any droop in operation. Its input is
* a gate, so a collapsed VDDP draws nothing from VDD here.
XDN LOW VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDP LOW VDDP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUN UP LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XUP UP LOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second stage gate, NAND2 of WAKE and UP
* VDDP is within a fifth of VDD when the main header turns on, so it can turn
* on fast without a second surge. The wide pull-up turns it off at once on
* entry.
XMN1 GATE_MAIN WAKE MM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 MM UP VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1 GATE_MAIN WAKE VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 GATE_MAIN UP VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* main header
XHM VDDP GATE_MAIN VDD VDD sg13_hv_pmos w=1600u l=0.45u ng=160 ad=304p as=307p pd=1661u ps=1681u

* wire
CWAKE WAKE VSS 0.5f
CLOW LOW VSS 0.3f
CUP UP VSS 0.3f
.ends
