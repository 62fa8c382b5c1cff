* blazerow top level: 16 x 16 9T array with two-row compute
.subckt blazerow CLK RST_N OP1 OP0 A3 A2 A1 A0 B3 B2 B1 B0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ PD_REQ PD_MODE1 PD_MODE0 READY
+ Y_AND15 Y_AND14 Y_AND13 Y_AND12 Y_AND11 Y_AND10 Y_AND9 Y_AND8 Y_AND7 Y_AND6 Y_AND5 Y_AND4 Y_AND3 Y_AND2 Y_AND1 Y_AND0
+ Y_NAND15 Y_NAND14 Y_NAND13 Y_NAND12 Y_NAND11 Y_NAND10 Y_NAND9 Y_NAND8 Y_NAND7 Y_NAND6 Y_NAND5 Y_NAND4 Y_NAND3 Y_NAND2 Y_NAND1 Y_NAND0
+ Y_OR15 Y_OR14 Y_OR13 Y_OR12 Y_OR11 Y_OR10 Y_OR9 Y_OR8 Y_OR7 Y_OR6 Y_OR5 Y_OR4 Y_OR3 Y_OR2 Y_OR1 Y_OR0
+ Y_NOR15 Y_NOR14 Y_NOR13 Y_NOR12 Y_NOR11 Y_NOR10 Y_NOR9 Y_NOR8 Y_NOR7 Y_NOR6 Y_NOR5 Y_NOR4 Y_NOR3 Y_NOR2 Y_NOR1 Y_NOR0
+ Y_XOR15 Y_XOR14 Y_XOR13 Y_XOR12 Y_XOR11 Y_XOR10 Y_XOR9 Y_XOR8 Y_XOR7 Y_XOR6 Y_XOR5 Y_XOR4 Y_XOR3 Y_XOR2 Y_XOR1 Y_XOR0
+ VDD VSS

* clock gate
* The clock stops in every power-down, so neither the input latches nor the
* controller switch while the host clock runs.
XCG CLK PG_EN CLK_G VDD VSS clock_gate

* input latches on VDD
XLC CLK_G DWL DWWL SAE LAT LATB VDD VSS latch_control
XLA0 A0 LAT LATB AL0 VDD VSS input_latch
XLA1 A1 LAT LATB AL1 VDD VSS input_latch
XLA2 A2 LAT LATB AL2 VDD VSS input_latch
XLA3 A3 LAT LATB AL3 VDD VSS input_latch
XLB0 B0 LAT LATB BL0 VDD VSS input_latch
XLB1 B1 LAT LATB BL1 VDD VSS input_latch
XLB2 B2 LAT LATB BL2 VDD VSS input_latch
XLB3 B3 LAT LATB BL3 VDD VSS input_latch
XLD0 D0 LAT LATB DL0 VDD VSS input_latch
XLD1 D1 LAT LATB DL1 VDD VSS input_latch
XLD2 D2 LAT LATB DL2 VDD VSS input_latch
XLD3 D3 LAT LATB DL3 VDD VSS input_latch
XLD4 D4 LAT LATB DL4 VDD VSS input_latch
XLD5 D5 LAT LATB DL5 VDD VSS input_latch
XLD6 D6 LAT LATB DL6 VDD VSS input_latch
XLD7 D7 LAT LATB DL7 VDD VSS input_latch
XLD8 D8 LAT LATB DL8 VDD VSS input_latch
XLD9 D9 LAT LATB DL9 VDD VSS input_latch
XLD10 D10 LAT LATB DL10 VDD VSS input_latch
XLD11 D11 LAT LATB DL11 VDD VSS input_latch
XLD12 D12 LAT LATB DL12 VDD VSS input_latch
XLD13 D13 LAT LATB DL13 VDD VSS input_latch
XLD14 D14 LAT LATB DL14 VDD VSS input_latch
XLD15 D15 LAT LATB DL15 VDD VSS input_latch

* controller, power-down state on VDD and operation sequencing on VDDP
XCTL CLK_G RST_N OP1 OP0 PD_REQ PD_MODE1 PD_MODE0 AL3 AL2 AL1 AL0 BL3 BL2 BL1 BL0
+ PRE RD_EN_C WR_EN_C EN_B_C PG_EN SAME_C READY ISO SLEEP SHUT VDDP VDD VSS controller

* periphery supply
XHDR SLEEP VDDP VDD VSS header

* control buffers on VDDP
XBRD_EN RD_EN_C RD_EN VDDP VSS buffer
XBWR_EN WR_EN_C WR_EN VDDP VSS buffer
XBEN_B EN_B_C EN_B VDDP VSS buffer
XBSAME SAME_C SAME VDDP VSS buffer

* decoders on VDDP; B is enabled only in a compute
XDA AL3 AL2 AL1 AL0 VDDP SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 VDDP VSS decoder
XDB BL3 BL2 BL1 BL0 EN_B SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 VDDP VSS decoder

* row drivers, wordline stages on VDDP and footer inverters on VDD
XRD0 SA0 SB0 RD_EN WR_EN ISO RWL0 WWL0 FOOT0 VDDP VDD VSS row_driver
XRD1 SA1 SB1 RD_EN WR_EN ISO RWL1 WWL1 FOOT1 VDDP VDD VSS row_driver
XRD2 SA2 SB2 RD_EN WR_EN ISO RWL2 WWL2 FOOT2 VDDP VDD VSS row_driver
XRD3 SA3 SB3 RD_EN WR_EN ISO RWL3 WWL3 FOOT3 VDDP VDD VSS row_driver
XRD4 SA4 SB4 RD_EN WR_EN ISO RWL4 WWL4 FOOT4 VDDP VDD VSS row_driver
XRD5 SA5 SB5 RD_EN WR_EN ISO RWL5 WWL5 FOOT5 VDDP VDD VSS row_driver
XRD6 SA6 SB6 RD_EN WR_EN ISO RWL6 WWL6 FOOT6 VDDP VDD VSS row_driver
XRD7 SA7 SB7 RD_EN WR_EN ISO RWL7 WWL7 FOOT7 VDDP VDD VSS row_driver
XRD8 SA8 SB8 RD_EN WR_EN ISO RWL8 WWL8 FOOT8 VDDP VDD VSS row_driver
XRD9 SA9 SB9 RD_EN WR_EN ISO RWL9 WWL9 FOOT9 VDDP VDD VSS row_driver
XRD10 SA10 SB10 RD_EN WR_EN ISO RWL10 WWL10 FOOT10 VDDP VDD VSS row_driver
XRD11 SA11 SB11 RD_EN WR_EN ISO RWL11 WWL11 FOOT11 VDDP VDD VSS row_driver
XRD12 SA12 SB12 RD_EN WR_EN ISO RWL12 WWL12 FOOT12 VDDP VDD VSS row_driver
XRD13 SA13 SB13 RD_EN WR_EN ISO RWL13 WWL13 FOOT13 VDDP VDD VSS row_driver
XRD14 SA14 SB14 RD_EN WR_EN ISO RWL14 WWL14 FOOT14 VDDP VDD VSS row_driver
XRD15 SA15 SB15 RD_EN WR_EN ISO RWL15 WWL15 FOOT15 VDDP VDD VSS row_driver

* timing replicas and references; the references precharge from VDD like the bitlines
XDW RD_EN WR_EN PRE ISO DWL DWWL PRE_B WEN VDDP VDD VSS dummy_wl
XSAE DWL ISO SAE VDDP VSS sae_chain
XREP0 DWL REF_AND0 REF_NOR0 PRE_B VDD VSS replica
XREP1 DWL REF_AND1 REF_NOR1 PRE_B VDD VSS replica
XREP2 DWL REF_AND2 REF_NOR2 PRE_B VDD VSS replica
XREP3 DWL REF_AND3 REF_NOR3 PRE_B VDD VSS replica

* array
XCOL0 RBL0 WBL0 WBLB0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL1 RBL1 WBL1 WBLB1
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL2 RBL2 WBL2 WBLB2
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL3 RBL3 WBL3 WBLB3
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL4 RBL4 WBL4 WBLB4
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL5 RBL5 WBL5 WBLB5
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL6 RBL6 WBL6 WBLB6
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL7 RBL7 WBL7 WBLB7
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL8 RBL8 WBL8 WBLB8
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL9 RBL9 WBL9 WBLB9
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL10 RBL10 WBL10 WBLB10
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL11 RBL11 WBL11 WBLB11
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL12 RBL12 WBL12 WBLB12
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL13 RBL13 WBL13 WBLB13
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL14 RBL14 WBL14 WBLB14
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column
XCOL15 RBL15 WBL15 WBLB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ PRE_B VDD VGND VSS column

* write drivers on VDD
* Both write lines stay high through every power-down, as between writes, so no
* cell node at VDD leaks through its access device into a discharged line.
* WEN comes from VDDP and is clamped low on ISO in dummy_wl.
XWD0 DL0 WEN WBL0 WBLB0 VDD VSS write_driver
XWD1 DL1 WEN WBL1 WBLB1 VDD VSS write_driver
XWD2 DL2 WEN WBL2 WBLB2 VDD VSS write_driver
XWD3 DL3 WEN WBL3 WBLB3 VDD VSS write_driver
XWD4 DL4 WEN WBL4 WBLB4 VDD VSS write_driver
XWD5 DL5 WEN WBL5 WBLB5 VDD VSS write_driver
XWD6 DL6 WEN WBL6 WBLB6 VDD VSS write_driver
XWD7 DL7 WEN WBL7 WBLB7 VDD VSS write_driver
XWD8 DL8 WEN WBL8 WBLB8 VDD VSS write_driver
XWD9 DL9 WEN WBL9 WBLB9 VDD VSS write_driver
XWD10 DL10 WEN WBL10 WBLB10 VDD VSS write_driver
XWD11 DL11 WEN WBL11 WBLB11 VDD VSS write_driver
XWD12 DL12 WEN WBL12 WBLB12 VDD VSS write_driver
XWD13 DL13 WEN WBL13 WBLB13 VDD VSS write_driver
XWD14 DL14 WEN WBL14 WBLB14 VDD VSS write_driver
XWD15 DL15 WEN WBL15 WBLB15 VDD VSS write_driver

* sense amplifiers on VDDP, AND mode and NOR mode; each replica group serves four columns
XSAA0 RBL0 REF_AND0 SAE AND0 NAND0 VDDP VSS sense_amp
XSAN0 RBL0 REF_NOR0 SAE OR0 NOR0 VDDP VSS sense_amp
XSAA1 RBL1 REF_AND0 SAE AND1 NAND1 VDDP VSS sense_amp
XSAN1 RBL1 REF_NOR0 SAE OR1 NOR1 VDDP VSS sense_amp
XSAA2 RBL2 REF_AND0 SAE AND2 NAND2 VDDP VSS sense_amp
XSAN2 RBL2 REF_NOR0 SAE OR2 NOR2 VDDP VSS sense_amp
XSAA3 RBL3 REF_AND0 SAE AND3 NAND3 VDDP VSS sense_amp
XSAN3 RBL3 REF_NOR0 SAE OR3 NOR3 VDDP VSS sense_amp
XSAA4 RBL4 REF_AND1 SAE AND4 NAND4 VDDP VSS sense_amp
XSAN4 RBL4 REF_NOR1 SAE OR4 NOR4 VDDP VSS sense_amp
XSAA5 RBL5 REF_AND1 SAE AND5 NAND5 VDDP VSS sense_amp
XSAN5 RBL5 REF_NOR1 SAE OR5 NOR5 VDDP VSS sense_amp
XSAA6 RBL6 REF_AND1 SAE AND6 NAND6 VDDP VSS sense_amp
XSAN6 RBL6 REF_NOR1 SAE OR6 NOR6 VDDP VSS sense_amp
XSAA7 RBL7 REF_AND1 SAE AND7 NAND7 VDDP VSS sense_amp
XSAN7 RBL7 REF_NOR1 SAE OR7 NOR7 VDDP VSS sense_amp
XSAA8 RBL8 REF_AND2 SAE AND8 NAND8 VDDP VSS sense_amp
XSAN8 RBL8 REF_NOR2 SAE OR8 NOR8 VDDP VSS sense_amp
XSAA9 RBL9 REF_AND2 SAE AND9 NAND9 VDDP VSS sense_amp
XSAN9 RBL9 REF_NOR2 SAE OR9 NOR9 VDDP VSS sense_amp
XSAA10 RBL10 REF_AND2 SAE AND10 NAND10 VDDP VSS sense_amp
XSAN10 RBL10 REF_NOR2 SAE OR10 NOR10 VDDP VSS sense_amp
XSAA11 RBL11 REF_AND2 SAE AND11 NAND11 VDDP VSS sense_amp
XSAN11 RBL11 REF_NOR2 SAE OR11 NOR11 VDDP VSS sense_amp
XSAA12 RBL12 REF_AND3 SAE AND12 NAND12 VDDP VSS sense_amp
XSAN12 RBL12 REF_NOR3 SAE OR12 NOR12 VDDP VSS sense_amp
XSAA13 RBL13 REF_AND3 SAE AND13 NAND13 VDDP VSS sense_amp
XSAN13 RBL13 REF_NOR3 SAE OR13 NOR13 VDDP VSS sense_amp
XSAA14 RBL14 REF_AND3 SAE AND14 NAND14 VDDP VSS sense_amp
XSAN14 RBL14 REF_NOR3 SAE OR14 NOR14 VDDP VSS sense_amp
XSAA15 RBL15 REF_AND3 SAE AND15 NAND15 VDDP VSS sense_amp
XSAN15 RBL15 REF_NOR3 SAE OR15 NOR15 VDDP VSS sense_amp

* output logic and pin drivers on VDDP
XCL0 AND0 NAND0 OR0 NOR0 SAME SAE ISO Y_AND0 Y_NAND0 Y_OR0 Y_NOR0 Y_XOR0 VDDP VSS col_logic
XCL1 AND1 NAND1 OR1 NOR1 SAME SAE ISO Y_AND1 Y_NAND1 Y_OR1 Y_NOR1 Y_XOR1 VDDP VSS col_logic
XCL2 AND2 NAND2 OR2 NOR2 SAME SAE ISO Y_AND2 Y_NAND2 Y_OR2 Y_NOR2 Y_XOR2 VDDP VSS col_logic
XCL3 AND3 NAND3 OR3 NOR3 SAME SAE ISO Y_AND3 Y_NAND3 Y_OR3 Y_NOR3 Y_XOR3 VDDP VSS col_logic
XCL4 AND4 NAND4 OR4 NOR4 SAME SAE ISO Y_AND4 Y_NAND4 Y_OR4 Y_NOR4 Y_XOR4 VDDP VSS col_logic
XCL5 AND5 NAND5 OR5 NOR5 SAME SAE ISO Y_AND5 Y_NAND5 Y_OR5 Y_NOR5 Y_XOR5 VDDP VSS col_logic
XCL6 AND6 NAND6 OR6 NOR6 SAME SAE ISO Y_AND6 Y_NAND6 Y_OR6 Y_NOR6 Y_XOR6 VDDP VSS col_logic
XCL7 AND7 NAND7 OR7 NOR7 SAME SAE ISO Y_AND7 Y_NAND7 Y_OR7 Y_NOR7 Y_XOR7 VDDP VSS col_logic
XCL8 AND8 NAND8 OR8 NOR8 SAME SAE ISO Y_AND8 Y_NAND8 Y_OR8 Y_NOR8 Y_XOR8 VDDP VSS col_logic
XCL9 AND9 NAND9 OR9 NOR9 SAME SAE ISO Y_AND9 Y_NAND9 Y_OR9 Y_NOR9 Y_XOR9 VDDP VSS col_logic
XCL10 AND10 NAND10 OR10 NOR10 SAME SAE ISO Y_AND10 Y_NAND10 Y_OR10 Y_NOR10 Y_XOR10 VDDP VSS col_logic
XCL11 AND11 NAND11 OR11 NOR11 SAME SAE ISO Y_AND11 Y_NAND11 Y_OR11 Y_NOR11 Y_XOR11 VDDP VSS col_logic
XCL12 AND12 NAND12 OR12 NOR12 SAME SAE ISO Y_AND12 Y_NAND12 Y_OR12 Y_NOR12 Y_XOR12 VDDP VSS col_logic
XCL13 AND13 NAND13 OR13 NOR13 SAME SAE ISO Y_AND13 Y_NAND13 Y_OR13 Y_NOR13 Y_XOR13 VDDP VSS col_logic
XCL14 AND14 NAND14 OR14 NOR14 SAME SAE ISO Y_AND14 Y_NAND14 Y_OR14 Y_NOR14 Y_XOR14 VDDP VSS col_logic
XCL15 AND15 NAND15 OR15 NOR15 SAME SAE ISO Y_AND15 Y_NAND15 Y_OR15 Y_NOR15 Y_XOR15 VDDP VSS col_logic

* array power gate
XPG PG_EN SHUT VGND VDD VSS power_gate
.ends
