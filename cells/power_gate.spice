* array power gate: NMOS switch from VGND to VSS and a diode clamp that holds VGND in power-down
.subckt power_gate PG_EN VGND VDD VSS

* switch
* Only leakage and write currents flow through it, but VGND must come down from
* the clamp level within a cycle of release.
XSW1 VGND PG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSW2 VGND PG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp
XCL VGND VGND VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire: VGND grid over the array
CVGND VGND VSS 50f
.ends
