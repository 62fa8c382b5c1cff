* one read column: 16 bit cells and the RBL precharge
.subckt column RBL WBL WBLB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS

XC0 WBL WBLB RBL WWL0 RWL0 FOOT0 VDD VGND VSS bitcell
XC1 WBL WBLB RBL WWL1 RWL1 FOOT1 VDD VGND VSS bitcell
XC2 WBL WBLB RBL WWL2 RWL2 FOOT2 VDD VGND VSS bitcell
XC3 WBL WBLB RBL WWL3 RWL3 FOOT3 VDD VGND VSS bitcell
XC4 WBL WBLB RBL WWL4 RWL4 FOOT4 VDD VGND VSS bitcell
XC5 WBL WBLB RBL WWL5 RWL5 FOOT5 VDD VGND VSS bitcell
XC6 WBL WBLB RBL WWL6 RWL6 FOOT6 VDD VGND VSS bitcell
XC7 WBL WBLB RBL WWL7 RWL7 FOOT7 VDD VGND VSS bitcell
XC8 WBL WBLB RBL WWL8 RWL8 FOOT8 VDD VGND VSS bitcell
XC9 WBL WBLB RBL WWL9 RWL9 FOOT9 VDD VGND VSS bitcell
XC10 WBL WBLB RBL WWL10 RWL10 FOOT10 VDD VGND VSS bitcell
XC11 WBL WBLB RBL WWL11 RWL11 FOOT11 VDD VGND VSS bitcell
XC12 WBL WBLB RBL WWL12 RWL12 FOOT12 VDD VGND VSS bitcell
XC13 WBL WBLB RBL WWL13 RWL13 FOOT13 VDD VGND VSS bitcell
XC14 WBL WBLB RBL WWL14 RWL14 FOOT14 VDD VGND VSS bitcell
XC15 WBL WBLB RBL WWL15 RWL15 FOOT15 VDD VGND VSS bitcell

* precharge
XPRE RBL PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ restores a fully discharged RBL well inside the low phase
.ends
