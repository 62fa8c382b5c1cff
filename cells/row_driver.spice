* row driver: RWL = RD_EN and (SEL_A or SEL_B), WWL = WR_EN and SEL_A on VDDP, FOOT = not WWL on VDD
.subckt row_driver SEL_A SEL_B RD_EN WR_EN ISO RWL WWL FOOT VDDP VDD VSS

* PMOS wells on VDDP, as in every block of the domain
* Each of their drains is driven from VDDP or clamped low, so none can
* forward-bias the well when VDDP is off.

* read select, OAI21
XRN1 RWLB RD_EN RN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN2 RN SEL_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN3 RN SEL_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP1 RWLB RD_EN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP2 RP SEL_A VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP3 RWLB SEL_B RP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* read wordline
* 16 read-port gates of 0.15 x 1 um and the row's wire make about 30 fF. The
* pull-up leaks through light sleep.
XRWN RWL RWLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XRWP RWL RWLB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* write select, NAND2
XWN1 WWLB WR_EN WN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWN2 WN SEL_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWP1 WWLB WR_EN VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XWP2 WWLB SEL_A VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* write wordline, 32 access gates and wire
XWWN WWL WWLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWWP WWL WWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* isolation clamps
* Hold both wordlines low while VDDP is off and while it comes back up. 0.3 um
* wins against either pull-up should one turn on during the ramp.
XRWC RWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWWC WWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* footer, 16 footer gates and wire
* On VDD and fed by the clamped WWL, so FOOT stays high and the footers stay on
* in every power-down.
XFN FOOT WWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XFP FOOT WWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire: each row line crosses 16 columns of about 3 um
CRWL RWL VSS 8f
CWWL WWL VSS 8f
CFOOT FOOT VSS 8f
CRWLB RWLB VSS 0.3f
CWWLB WWLB VSS 0.3f
.ends
