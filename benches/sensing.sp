blazerow sensing bench: one replica group and four columns with n = 0, 1, 1, 2
.option num_threads=1

.param tr=0.1n ton=4n
VDD supply 0 {vdd}

* read enable and precharge-off request, as the controller's buffers drive them
VRD rd_source 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1n+ton} {vdd} {1n+ton+tr} 0)
RRD rd_source rd_in 500
XBRD rd_in RD_EN supply 0 buffer
XBPRE rd_in PRE supply 0 buffer
XDW RD_EN 0 PRE 0 DWL DWWL PRE_B WEN supply supply 0 dummy_wl
XSAE DWL 0 SAE supply 0 sae_chain
XREP DWL REF_AND REF_NOR PRE_B supply 0 replica

* rows 0 and 1 selected, the other rows idle
XRD0 supply 0 RD_EN 0 0 RWL0 WWL0 FOOT0 supply supply 0 row_driver
XRD1 0 supply RD_EN 0 0 RWL1 WWL1 FOOT1 supply supply 0 row_driver

* columns
XCOL0 RBL0 supply supply RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL0 WWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 FOOT0 FOOT1 supply supply supply supply supply supply supply supply supply supply supply supply supply supply PRE_B supply 0 0 column
XCOL1 RBL1 supply supply RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL0 WWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 FOOT0 FOOT1 supply supply supply supply supply supply supply supply supply supply supply supply supply supply PRE_B supply 0 0 column
XCOL2 RBL2 supply supply RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL0 WWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 FOOT0 FOOT1 supply supply supply supply supply supply supply supply supply supply supply supply supply supply PRE_B supply 0 0 column
XCOL3 RBL3 supply supply RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL0 WWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 FOOT0 FOOT1 supply supply supply supply supply supply supply supply supply supply supply supply supply supply PRE_B supply 0 0 column

* amplifiers and output logic of the four columns
XSAA0 RBL0 REF_AND SAE AND0 NAND0 supply 0 sense_amp
XSAN0 RBL0 REF_NOR SAE OR0 NOR0 supply 0 sense_amp
XSAA1 RBL1 REF_AND SAE AND1 NAND1 supply 0 sense_amp
XSAN1 RBL1 REF_NOR SAE OR1 NOR1 supply 0 sense_amp
XSAA2 RBL2 REF_AND SAE AND2 NAND2 supply 0 sense_amp
XSAN2 RBL2 REF_NOR SAE OR2 NOR2 supply 0 sense_amp
XSAA3 RBL3 REF_AND SAE AND3 NAND3 supply 0 sense_amp
XSAN3 RBL3 REF_NOR SAE OR3 NOR3 supply 0 sense_amp
XLOG0 AND0 NAND0 OR0 NOR0 0 SAE 0 Y_AND0 Y_NAND0 Y_OR0 Y_NOR0 Y_XOR0 supply 0 col_logic
CY_AND0 Y_AND0 0 10f
CY_NAND0 Y_NAND0 0 10f
CY_OR0 Y_OR0 0 10f
CY_NOR0 Y_NOR0 0 10f
CY_XOR0 Y_XOR0 0 10f
XLOG1 AND1 NAND1 OR1 NOR1 0 SAE 0 Y_AND1 Y_NAND1 Y_OR1 Y_NOR1 Y_XOR1 supply 0 col_logic
CY_AND1 Y_AND1 0 10f
CY_NAND1 Y_NAND1 0 10f
CY_OR1 Y_OR1 0 10f
CY_NOR1 Y_NOR1 0 10f
CY_XOR1 Y_XOR1 0 10f
XLOG2 AND2 NAND2 OR2 NOR2 0 SAE 0 Y_AND2 Y_NAND2 Y_OR2 Y_NOR2 Y_XOR2 supply 0 col_logic
CY_AND2 Y_AND2 0 10f
CY_NAND2 Y_NAND2 0 10f
CY_OR2 Y_OR2 0 10f
CY_NOR2 Y_NOR2 0 10f
CY_XOR2 Y_XOR2 0 10f
XLOG3 AND3 NAND3 OR3 NOR3 0 SAE 0 Y_AND3 Y_NAND3 Y_OR3 Y_NOR3 Y_XOR3 supply 0 col_logic
CY_AND3 Y_AND3 0 10f
CY_NAND3 Y_NAND3 0 10f
CY_OR3 Y_OR3 0 10f
CY_NOR3 Y_NOR3 0 10f
CY_XOR3 Y_XOR3 0 10f

* the other 24 amplifiers on SAE
XSAL0 supply supply SAE LOUT0 LOUTB0 supply 0 sense_amp
XSAL1 supply supply SAE LOUT1 LOUTB1 supply 0 sense_amp
XSAL2 supply supply SAE LOUT2 LOUTB2 supply 0 sense_amp
XSAL3 supply supply SAE LOUT3 LOUTB3 supply 0 sense_amp
XSAL4 supply supply SAE LOUT4 LOUTB4 supply 0 sense_amp
XSAL5 supply supply SAE LOUT5 LOUTB5 supply 0 sense_amp
XSAL6 supply supply SAE LOUT6 LOUTB6 supply 0 sense_amp
XSAL7 supply supply SAE LOUT7 LOUTB7 supply 0 sense_amp
XSAL8 supply supply SAE LOUT8 LOUTB8 supply 0 sense_amp
XSAL9 supply supply SAE LOUT9 LOUTB9 supply 0 sense_amp
XSAL10 supply supply SAE LOUT10 LOUTB10 supply 0 sense_amp
XSAL11 supply supply SAE LOUT11 LOUTB11 supply 0 sense_amp
XSAL12 supply supply SAE LOUT12 LOUTB12 supply 0 sense_amp
XSAL13 supply supply SAE LOUT13 LOUTB13 supply 0 sense_amp
XSAL14 supply supply SAE LOUT14 LOUTB14 supply 0 sense_amp
XSAL15 supply supply SAE LOUT15 LOUTB15 supply 0 sense_amp
XSAL16 supply supply SAE LOUT16 LOUTB16 supply 0 sense_amp
XSAL17 supply supply SAE LOUT17 LOUTB17 supply 0 sense_amp
XSAL18 supply supply SAE LOUT18 LOUTB18 supply 0 sense_amp
XSAL19 supply supply SAE LOUT19 LOUTB19 supply 0 sense_amp
XSAL20 supply supply SAE LOUT20 LOUTB20 supply 0 sense_amp
XSAL21 supply supply SAE LOUT21 LOUTB21 supply 0 sense_amp
XSAL22 supply supply SAE LOUT22 LOUTB22 supply 0 sense_amp
XSAL23 supply supply SAE LOUT23 LOUTB23 supply 0 sense_amp

* stored bits: row 0 = 0011 and row 1 = 0101 from column 3 down; other rows hold 0
.ic v(xcol0.xc0.q)={vdd} v(xcol0.xc0.qb)=0
.ic v(xcol0.xc1.q)={vdd} v(xcol0.xc1.qb)=0
.ic v(xcol0.xc2.q)=0 v(xcol0.xc2.qb)={vdd}
.ic v(xcol0.xc3.q)=0 v(xcol0.xc3.qb)={vdd}
.ic v(xcol0.xc4.q)=0 v(xcol0.xc4.qb)={vdd}
.ic v(xcol0.xc5.q)=0 v(xcol0.xc5.qb)={vdd}
.ic v(xcol0.xc6.q)=0 v(xcol0.xc6.qb)={vdd}
.ic v(xcol0.xc7.q)=0 v(xcol0.xc7.qb)={vdd}
.ic v(xcol0.xc8.q)=0 v(xcol0.xc8.qb)={vdd}
.ic v(xcol0.xc9.q)=0 v(xcol0.xc9.qb)={vdd}
.ic v(xcol0.xc10.q)=0 v(xcol0.xc10.qb)={vdd}
.ic v(xcol0.xc11.q)=0 v(xcol0.xc11.qb)={vdd}
.ic v(xcol0.xc12.q)=0 v(xcol0.xc12.qb)={vdd}
.ic v(xcol0.xc13.q)=0 v(xcol0.xc13.qb)={vdd}
.ic v(xcol0.xc14.q)=0 v(xcol0.xc14.qb)={vdd}
.ic v(xcol0.xc15.q)=0 v(xcol0.xc15.qb)={vdd}
.ic v(xcol1.xc0.q)=0 v(xcol1.xc0.qb)={vdd}
.ic v(xcol1.xc1.q)={vdd} v(xcol1.xc1.qb)=0
.ic v(xcol1.xc2.q)=0 v(xcol1.xc2.qb)={vdd}
.ic v(xcol1.xc3.q)=0 v(xcol1.xc3.qb)={vdd}
.ic v(xcol1.xc4.q)=0 v(xcol1.xc4.qb)={vdd}
.ic v(xcol1.xc5.q)=0 v(xcol1.xc5.qb)={vdd}
.ic v(xcol1.xc6.q)=0 v(xcol1.xc6.qb)={vdd}
.ic v(xcol1.xc7.q)=0 v(xcol1.xc7.qb)={vdd}
.ic v(xcol1.xc8.q)=0 v(xcol1.xc8.qb)={vdd}
.ic v(xcol1.xc9.q)=0 v(xcol1.xc9.qb)={vdd}
.ic v(xcol1.xc10.q)=0 v(xcol1.xc10.qb)={vdd}
.ic v(xcol1.xc11.q)=0 v(xcol1.xc11.qb)={vdd}
.ic v(xcol1.xc12.q)=0 v(xcol1.xc12.qb)={vdd}
.ic v(xcol1.xc13.q)=0 v(xcol1.xc13.qb)={vdd}
.ic v(xcol1.xc14.q)=0 v(xcol1.xc14.qb)={vdd}
.ic v(xcol1.xc15.q)=0 v(xcol1.xc15.qb)={vdd}
.ic v(xcol2.xc0.q)={vdd} v(xcol2.xc0.qb)=0
.ic v(xcol2.xc1.q)=0 v(xcol2.xc1.qb)={vdd}
.ic v(xcol2.xc2.q)=0 v(xcol2.xc2.qb)={vdd}
.ic v(xcol2.xc3.q)=0 v(xcol2.xc3.qb)={vdd}
.ic v(xcol2.xc4.q)=0 v(xcol2.xc4.qb)={vdd}
.ic v(xcol2.xc5.q)=0 v(xcol2.xc5.qb)={vdd}
.ic v(xcol2.xc6.q)=0 v(xcol2.xc6.qb)={vdd}
.ic v(xcol2.xc7.q)=0 v(xcol2.xc7.qb)={vdd}
.ic v(xcol2.xc8.q)=0 v(xcol2.xc8.qb)={vdd}
.ic v(xcol2.xc9.q)=0 v(xcol2.xc9.qb)={vdd}
.ic v(xcol2.xc10.q)=0 v(xcol2.xc10.qb)={vdd}
.ic v(xcol2.xc11.q)=0 v(xcol2.xc11.qb)={vdd}
.ic v(xcol2.xc12.q)=0 v(xcol2.xc12.qb)={vdd}
.ic v(xcol2.xc13.q)=0 v(xcol2.xc13.qb)={vdd}
.ic v(xcol2.xc14.q)=0 v(xcol2.xc14.qb)={vdd}
.ic v(xcol2.xc15.q)=0 v(xcol2.xc15.qb)={vdd}
.ic v(xcol3.xc0.q)=0 v(xcol3.xc0.qb)={vdd}
.ic v(xcol3.xc1.q)=0 v(xcol3.xc1.qb)={vdd}
.ic v(xcol3.xc2.q)=0 v(xcol3.xc2.qb)={vdd}
.ic v(xcol3.xc3.q)=0 v(xcol3.xc3.qb)={vdd}
.ic v(xcol3.xc4.q)=0 v(xcol3.xc4.qb)={vdd}
.ic v(xcol3.xc5.q)=0 v(xcol3.xc5.qb)={vdd}
.ic v(xcol3.xc6.q)=0 v(xcol3.xc6.qb)={vdd}
.ic v(xcol3.xc7.q)=0 v(xcol3.xc7.qb)={vdd}
.ic v(xcol3.xc8.q)=0 v(xcol3.xc8.qb)={vdd}
.ic v(xcol3.xc9.q)=0 v(xcol3.xc9.qb)={vdd}
.ic v(xcol3.xc10.q)=0 v(xcol3.xc10.qb)={vdd}
.ic v(xcol3.xc11.q)=0 v(xcol3.xc11.qb)={vdd}
.ic v(xcol3.xc12.q)=0 v(xcol3.xc12.qb)={vdd}
.ic v(xcol3.xc13.q)=0 v(xcol3.xc13.qb)={vdd}
.ic v(xcol3.xc14.q)=0 v(xcol3.xc14.qb)={vdd}
.ic v(xcol3.xc15.q)=0 v(xcol3.xc15.qb)={vdd}
.ic v(rbl0)={vdd}
.ic v(rbl1)={vdd}
.ic v(rbl2)={vdd}
.ic v(rbl3)={vdd}
.ic v(ref_and)={vdd} v(ref_nor)={vdd}
.ic v(xsae.x)={vdd} v(xsae.y)=0 v(xsae.z)={vdd} v(sae)=0

.tran 10p 7n 0 50p uic
.meas tran t_rwl when v(rwl1)={vdd/2} rise=1 td=0.5n
.meas tran t_sae when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran t_dev param='(t_sae-t_rwl)*1e12'
.meas tran rbl0 find v(rbl0) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran rbl1 find v(rbl1) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran rbl2 find v(rbl2) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran rbl3 find v(rbl3) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran ref_and find v(ref_and) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran ref_nor find v(ref_nor) when v(sae)={vdd/2} rise=1 td=0.5n
.meas tran dv1_mv param='(vdd-0.5*rbl1-0.5*rbl2)*1e3'
.meas tran and_high_mv param='(rbl0-ref_and)*1e3'
.meas tran and_low_mv param='(ref_and-max(rbl1,rbl2))*1e3'
.meas tran nor_high_mv param='(min(rbl1,rbl2)-ref_nor)*1e3'
.meas tran nor_low_mv param='(ref_nor-rbl3)*1e3'
.meas tran ratio_and param='(vdd-ref_and)/dv1_mv*1e3'
.meas tran ratio_nor param='(vdd-ref_nor)/dv1_mv*1e3'
.meas tran ratio_two param='(vdd-rbl3)/dv1_mv*1e3'
.meas tran y_and0 find v(y_and0) at=6n
.meas tran y_or0 find v(y_or0) at=6n
.meas tran y_xor0 find v(y_xor0) at=6n
.meas tran y_and1 find v(y_and1) at=6n
.meas tran y_or1 find v(y_or1) at=6n
.meas tran y_xor1 find v(y_xor1) at=6n
.meas tran y_and2 find v(y_and2) at=6n
.meas tran y_or2 find v(y_or2) at=6n
.meas tran y_xor2 find v(y_xor2) at=6n
.meas tran y_and3 find v(y_and3) at=6n
.meas tran y_or3 find v(y_or3) at=6n
.meas tran y_xor3 find v(y_xor3) at=6n

* closest level to its reference, and wrong outputs against the stored pattern
.meas tran closest_mv param='min(min(and_high_mv, and_low_mv), min(nor_high_mv, nor_low_mv))'
.meas tran errors param='(y_and0 < 0.8*vdd) + (y_or0 < 0.8*vdd) + (y_xor0 > 0.2*vdd)
+ + (y_and1 > 0.2*vdd) + (y_or1 < 0.8*vdd) + (y_xor1 < 0.8*vdd)
+ + (y_and2 > 0.2*vdd) + (y_or2 < 0.8*vdd) + (y_xor2 < 0.8*vdd)
+ + (y_and3 > 0.2*vdd) + (y_or3 > 0.2*vdd) + (y_xor3 > 0.2*vdd)'
.end
