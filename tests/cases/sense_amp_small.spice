* a made-up two-device amplifier body for the variant generator
.subckt sense_amp INP INN SAE OUT OUTB VDD VSS
XMIP drain_p INP tail VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMLPP latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ a comment
CDP drain_p VSS 0.3f
.ends
