* dummy wordlines on VDDP, and the precharge and write-enable holds that they time
.subckt dummy_wl RD_EN WR_EN PRE ISO DWL DWWL PRE_B WEN VDDP VDD VSS

* PMOS wells on VDDP except in the PRE_B driver
* The VDDP drains are driven from VDDP or clamped low, so none can forward-bias
* the well when VDDP is off.

* read dummy: a row driver's OAI21 with both selects on, then its RWL inverter, both
* scaled up for twice a wordline's gate load
XRN1 DWLB RD_EN RN VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN2 RN VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN3 RN VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP1 DWLB RD_EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP2 RP VSS VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP3 DWLB VSS RP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRWN DWL DWLB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u    $ 32 port gates and the SAE chain; matched to RWL timing
XRWP DWL DWLB VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u

* write dummy: a row driver's NAND2 and WWL inverter
XWN1 DWWLB WR_EN WN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWN2 WN VDDP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWP1 DWWLB WR_EN VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XWP2 DWWLB VDDP VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XWWN DWWL DWWLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWWP DWWL DWWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* write dummy load, the gate area of 32 access devices
XG0 VSS DWWL VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XG1 VSS DWWL VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XG2 VSS DWWL VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XG3 VSS DWWL VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u

* isolation clamps
* DWL and DWWL reach the latch control and the PRE_B driver on VDD, and WEN the
* write drivers on VDD, so they are held low while VDDP is off and while it comes
* back up.
XDWC DWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDWWC DWWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWENC WEN ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* precharge hold on VDD: PRE_B = PRE or DWL
* Precharge stays off after CLK falls until DWL, and so every wordline, is low.
* PRE and RD_EN rise together, so the PRE pull-down and the PRE_B pull-up are
* sized to turn precharge off before the selected wordlines rise. PRE is high in
* every power-down, so PRE_B holds every precharge device off there.
XPN1 PREN PRE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPN2 PREN DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPP1 PM PRE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPP2 PREN DWL PM VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPBN PRE_B PREN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ 32 precharge gates and 150 um of wire
XPBP PRE_B PREN VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ PRE_B at 50% 40 to 70 ps ahead of RWL

* write-enable hold: WEN = WR_EN or DWWL
* The write drivers keep driving until the written row's WWL is low, because a
* cell whose footer is still off loses its data if both write lines go high.
XEN1 WENN WR_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XEN2 WENN DWWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XEP1 EM WR_EN VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XEP2 WENN DWWL EM VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWEN WEN WENN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XWEP WEN WENN VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* wire
CDWL DWL VSS 8f
CDWWL DWWL VSS 8f
CPRE_B PRE_B VSS 25f
CWEN WEN VSS 25f
CDWLB DWLB VSS 0.3f
CDWWLB DWWLB VSS 0.3f
CPREN PREN VSS 0.3f
CWENN WENN VSS 0.3f
.ends
