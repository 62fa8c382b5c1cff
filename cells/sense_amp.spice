* StrongARM sense amplifier with a NOR set-reset output latch
.subckt sense_amp INP INN SAE OUT OUTB VDD VSS

* input pair
* 1.2 um2 per device; with mismatch on this pair alone the offset bench gives
* 5.3 mV sigma. Short and wide so that it still pulls its side down after the
* kickback of SAE has taken the lines about 0.5 V down.
XMIP drain_p INP tail VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMIN drain_n INN tail VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ the input pair's power-down leakage flows through it

* cross-coupled latch
XMLNP latch_p latch_n drain_p VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u    $ largest offset term, 8.0 mV sigma alone
XMLNN latch_n latch_p drain_n VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMLPP latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLPN latch_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch completion
* The kickback of SAE and the still falling lines can take both inputs close to
* threshold, and then the input pair no longer carries the latch to the rails.
* Two inverter delays after SAE, once the decision is set, these devices ground
* both latch sources alike and the cross-coupled pair finishes alone.
XMDI sae_mid SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDIP sae_mid SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDO sae_late sae_mid VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDOP sae_late sae_mid VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCP drain_p sae_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u    $ leaks all through power-down
XMCN drain_n sae_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* reset while SAE is low
XMRLP latch_p SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRLN latch_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRDP drain_p SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRDN drain_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch node buffers, high threshold so that the output latch sets early;
* small, because their PMOS leak all through power-down
XMBPP set latch_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBPN set latch_p VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMBNP reset latch_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBNN reset latch_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output latch: OUT = NOR(reset, OUTB), OUTB = NOR(set, OUT)
XMOP1 out_mid reset VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMOP2 OUT OUTB out_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMON1 OUT reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMON2 OUT OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBP1 outb_mid set VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBP2 OUTB OUT outb_mid VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBN1 OUTB set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBN2 OUTB OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire
CDP drain_p VSS 0.3f
CDN drain_n VSS 0.3f
CLP latch_p VSS 0.3f
CLN latch_n VSS 0.3f
CTAIL tail VSS 0.3f
CMID sae_mid VSS 3f    $ sets the completion delay
.ends
