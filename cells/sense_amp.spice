* StrongARM sense amplifier with NAND set-reset output latch

.subckt sense_amp INP INN SAE OUT OUTB VDD VSS

* input pair and tail
XMIP drain_p INP tail VSS sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ N1
XMIN drain_n INN tail VSS sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ N1
XMT tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ N2

* cross-coupled latch
XMLNP latch_p latch_n drain_p VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ N3
XMLNN latch_n latch_p drain_n VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ N3
XMLPP latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ N4
XMLPN latch_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ N4

* reset
XMRLP latch_p SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ N5
XMRLN latch_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ N5
XMRDP drain_p SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ N6
XMRDN drain_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ N6

* buffers
XMBPP set latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ B1
XMBPN set latch_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ B2
XMBNP reset latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ B1
XMBNN reset latch_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok=0  $ B2

* output latch, set high sets OUT
XMOP1 out_mid reset VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ L1
XMOP2 OUT OUTB out_mid VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ L1
XMON1 OUT reset VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ L2
XMON2 OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok=0  $ L3
XMBP1 outb_mid set VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ L1
XMBP2 OUTB OUT outb_mid VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0  $ L1
XMBN1 OUTB set VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0  $ L2
XMBN2 OUTB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok=0  $ L3

.ends sense_amp
