* two-inverter buffer for control fan-out
.subckt buffer A Y VDD VSS
XN1 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1 AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2 Y AB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u    $ 17 row-driver gates and 60 um of wire
XP2 Y AB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
CAB AB VSS 0.2f
.ends
