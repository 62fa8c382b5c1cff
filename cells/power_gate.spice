* array power gate: NMOS switch from VGND to VSS, and a diode clamp that holds VGND in power-down unless SHUT opens it
.subckt power_gate PG_EN SHUT VGND VDD VSS

* switch
* Only leakage and write currents flow through it, but VGND must come down from
* the clamp level within a cycle of release.
XSW1 VGND PG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSW2 VGND PG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp
XCL VGND VGND CLAMP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clamp switch
* In shut-down VGND floats up to where the two off switches carry the array's
* leakage, and the cells lose their data. The switch carries the array's leakage
* in retention, about 0.4 uA at fast, and drops under a millivolt doing it.
XKN KEEP SHUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XKP KEEP SHUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCS CLAMP KEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire: VGND grid over the array
CVGND VGND VSS 50f
CKEEP KEEP VSS 0.2f
.ends
