* double-tail latch-type sense amplifier with buffered outputs and a keeper
.subckt sense_amp INP INN SAE OUT OUTB VDD VSS

* input stage
* The pair is the StrongARM's, so the lines keep their input capacitance and kickback.
* The narrow tail limits the current, so the tail node rises, the pair runs at a
* higher gm/ID and the drains integrate longer before release. Before the
* completion devices went in, the offset bench gave 7.5 mV sigma with a 1 um tail
* and 5.3 mV with this one.
XMIP drain_p INP tail VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMIN drain_n INN tail VSS sg13_lv_nmos w=6u l=0.2u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT tail SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP drain_p SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u    $ with 0.5 um the reset kick left up to 3.6 mV at the next strobe of the offset bench
XMRN drain_n SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* latch enable
XMEN sae_bar SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMEP sae_bar SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLT top sae_bar VDD VDD sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u    $ off in power-down, 3 nA at fast

* latch completion
* With the read wordlines still on, the kickback of SAE and the falling lines can
* take both inputs of the NOR-mode amplifier under threshold at slow, -40 C when two
* cells conduct. The drains then stall about 0.8 and 1.0 V with the right split, and
* the release devices never let go. About 0.3 ns after SAE these devices pull both
* drains down alike, so the latch decides from that split. The long PMOS sets the
* delay, late enough that a normal decision has been released by then.
XMDIP sae_mid SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDIN sae_mid SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDP sae_late sae_mid VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDN sae_late sae_mid VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMCP drain_p sae_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ off all through power-down with VDD across it
XMCN drain_n sae_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* release devices
* A latch node is let go once its drain has fallen through threshold, so the side
* with the higher input rises first. Their threshold mismatch is the largest term
* after the input pair. They are not larger because their gates sit at VDD all
* through power-down and tunnel about 5 nA per um2 at fast.
XMHP latch_p drain_p VSS VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMHN latch_n drain_n VSS VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* cross-coupled latch
XMLNP latch_p latch_n VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLNN latch_n latch_p VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLPP latch_p latch_n top VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLPN latch_n latch_p top VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* latch node buffers
* The threshold is high so that the common rise of both nodes just after release
* sets neither side.
XMBPP set_bar latch_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBPN set_bar latch_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMBNP reset_bar latch_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBNN reset_bar latch_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSP set set_bar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ off all through power-down, so minimum width
XMSN set set_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMQP reset reset_bar VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMQN reset reset_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output drivers and keeper
* Both edges of an output come from the buffers and never from a latch node. A
* pull-down gated straight from a latch node coupled the last result back into
* the next decision, and the offset sweep then flipped three times.
XMOU OUT set_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ the AND line feeds 2.7 um of gates in col_logic
XMOD OUT reset VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBU OUTB reset_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBD OUTB set VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMKOP OUT OUTB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKON OUT OUTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKBP OUTB OUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKBN OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire
CDP drain_p VSS 0.3f
CDN drain_n VSS 0.3f
CLP latch_p VSS 0.3f
CLN latch_n VSS 0.3f
CTAIL tail VSS 0.3f
CTOP top VSS 0.3f
.ends
