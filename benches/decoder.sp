blazerow decoder bench: both decoders and the 16 row drivers over every address in read, compute and write
.include build/stimulus/decoder.inc
.option num_threads=1

VDD supply 0 {vdd}

* input latches and their control, as in the macro
XLC CLK DWL DWWL SAE LAT LATB supply 0 latch_control
XLA0 A0 LAT LATB AL0 supply 0 input_latch
XLA1 A1 LAT LATB AL1 supply 0 input_latch
XLA2 A2 LAT LATB AL2 supply 0 input_latch
XLA3 A3 LAT LATB AL3 supply 0 input_latch
XLB0 B0 LAT LATB BL0 supply 0 input_latch
XLB1 B1 LAT LATB BL1 supply 0 input_latch
XLB2 B2 LAT LATB BL2 supply 0 input_latch
XLB3 B3 LAT LATB BL3 supply 0 input_latch

* enables through the macro's buffers
XBRD_EN RD_EN_C RD_EN supply 0 buffer
XBWR_EN WR_EN_C WR_EN supply 0 buffer
XBEN_B EN_B_C EN_B supply 0 buffer

* decoders; B is enabled only in a compute
XDA AL3 AL2 AL1 AL0 supply SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 supply 0 decoder
XDB BL3 BL2 BL1 BL0 EN_B SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 supply 0 decoder

* row drivers
XRD0 SA0 SB0 RD_EN WR_EN 0 RWL0 WWL0 FOOT0 supply supply 0 row_driver
XRD1 SA1 SB1 RD_EN WR_EN 0 RWL1 WWL1 FOOT1 supply supply 0 row_driver
XRD2 SA2 SB2 RD_EN WR_EN 0 RWL2 WWL2 FOOT2 supply supply 0 row_driver
XRD3 SA3 SB3 RD_EN WR_EN 0 RWL3 WWL3 FOOT3 supply supply 0 row_driver
XRD4 SA4 SB4 RD_EN WR_EN 0 RWL4 WWL4 FOOT4 supply supply 0 row_driver
XRD5 SA5 SB5 RD_EN WR_EN 0 RWL5 WWL5 FOOT5 supply supply 0 row_driver
XRD6 SA6 SB6 RD_EN WR_EN 0 RWL6 WWL6 FOOT6 supply supply 0 row_driver
XRD7 SA7 SB7 RD_EN WR_EN 0 RWL7 WWL7 FOOT7 supply supply 0 row_driver
XRD8 SA8 SB8 RD_EN WR_EN 0 RWL8 WWL8 FOOT8 supply supply 0 row_driver
XRD9 SA9 SB9 RD_EN WR_EN 0 RWL9 WWL9 FOOT9 supply supply 0 row_driver
XRD10 SA10 SB10 RD_EN WR_EN 0 RWL10 WWL10 FOOT10 supply supply 0 row_driver
XRD11 SA11 SB11 RD_EN WR_EN 0 RWL11 WWL11 FOOT11 supply supply 0 row_driver
XRD12 SA12 SB12 RD_EN WR_EN 0 RWL12 WWL12 FOOT12 supply supply 0 row_driver
XRD13 SA13 SB13 RD_EN WR_EN 0 RWL13 WWL13 FOOT13 supply supply 0 row_driver
XRD14 SA14 SB14 RD_EN WR_EN 0 RWL14 WWL14 FOOT14 supply supply 0 row_driver
XRD15 SA15 SB15 RD_EN WR_EN 0 RWL15 WWL15 FOOT15 supply supply 0 row_driver

* dummy wordlines and sense enable, which hold the latches closed
XDW RD_EN WR_EN PRE 0 DWL DWWL PRE_B WEN supply supply 0 dummy_wl
XSAE DWL 0 SAE supply 0 sae_chain

* DWL load: the 32 selected ports of the four replica groups
XDWL 0 DWL 0 0 sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32

* SAE load: the 32 amplifier tails
XSAEL 0 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32

* one row of 16 cells as its lines see it
* Drains and sources sit at ground, so a selected gate carries its whole channel
* charge. That is the heaviest load a cell can put on the line. The kit's device
* takes m= as a multiplier of identical devices, each of the cell's size.
.subckt row_load RWL WWL FOOT VSS
XRW VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XAC VSS WWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u m=32
XFT VSS FOOT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
.ends

* array rows
XROW0 RWL0 WWL0 FOOT0 0 row_load
XROW1 RWL1 WWL1 FOOT1 0 row_load
XROW2 RWL2 WWL2 FOOT2 0 row_load
XROW3 RWL3 WWL3 FOOT3 0 row_load
XROW4 RWL4 WWL4 FOOT4 0 row_load
XROW5 RWL5 WWL5 FOOT5 0 row_load
XROW6 RWL6 WWL6 FOOT6 0 row_load
XROW7 RWL7 WWL7 FOOT7 0 row_load
XROW8 RWL8 WWL8 FOOT8 0 row_load
XROW9 RWL9 WWL9 FOOT9 0 row_load
XROW10 RWL10 WWL10 FOOT10 0 row_load
XROW11 RWL11 WWL11 FOOT11 0 row_load
XROW12 RWL12 WWL12 FOOT12 0 row_load
XROW13 RWL13 WWL13 FOOT13 0 row_load
XROW14 RWL14 WWL14 FOOT14 0 row_load
XROW15 RWL15 WWL15 FOOT15 0 row_load

.tran 20p {tstop} 0 100p
.control
save v(rd_en_c) v(wr_en_c) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(foot0) v(foot1) v(foot2) v(foot3) v(foot4) v(foot5) v(foot6) v(foot7) v(foot8) v(foot9) v(foot10) v(foot11) v(foot12) v(foot13) v(foot14) v(foot15)
run
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(rd_en_c) v(wr_en_c) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(foot0) v(foot1) v(foot2) v(foot3) v(foot4) v(foot5) v(foot6) v(foot7) v(foot8) v(foot9) v(foot10) v(foot11) v(foot12) v(foot13) v(foot14) v(foot15)
.endc
.end
