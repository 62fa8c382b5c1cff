* 9T bit cell: 6T latch with a footer to VGND and a decoupled two-device read port
.subckt bitcell WBL WBLB RBL WWL RWL FOOT VDD VGND VSS

* latch
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ minimum, so the access device wins a write
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD1 Q QB SRC VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u     $ hold only, never fights an access device
XPD2 QB Q SRC VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* footer, off while this row is written
XFT SRC FOOT VGND VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ carries both pull-downs

* write access
XAC1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u     $ about 2.5x the pull-up with the footer off
XAC2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* read port, wordline device next to RBL
* Long channels set about 11 uA per port at tt (read_stack table), which drops
* RBL by about 230 mV per cell by SAE at typical (compute bench). They also narrow
* the spread of the port current over corners from 2.6 to 2.25 (read_stack table).
XRW RBL RWL MID VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRD MID QB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
