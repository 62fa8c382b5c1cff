* sense-enable chain; its first pull-down is a read-port stack, so its delay follows the read current
.subckt sae_chain DWL SAE VDD VSS

* tracking stage
* The node X is a small bitline. It is pulled up while DWL is low and falls
* through one read port when DWL rises, so the time it takes to reach the next
* inverter's threshold scales with the cells' read current.
XTP X DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XTW X DWL XM VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTD XM VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* buffer to 32 amplifiers
XB1N Y X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P Y X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2N Z Y VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2P Z Y VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XB3N SAE Z VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ 32 tails of 1 um and 150 um of wire
XB3P SAE Z VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire: SAE spans 16 columns
CY Y VSS 0.3f
CZ Z VSS 0.5f
CSAE SAE VSS 40f
.ends
