blazerow compute bench: write four rows, compute on four pairs and A = B, read two complementary rows
.include cells/blazerow.spice
.include build/stimulus/compute.inc
.option num_threads=1

VDD supply 0 {vdd}

* macro
XDUT CLK RST_N OP1 OP0 A3 A2 A1 A0 B3 B2 B1 B0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ PD_REQ READY
+ Y_AND15 Y_AND14 Y_AND13 Y_AND12 Y_AND11 Y_AND10 Y_AND9 Y_AND8 Y_AND7 Y_AND6 Y_AND5 Y_AND4 Y_AND3 Y_AND2 Y_AND1 Y_AND0
+ Y_NAND15 Y_NAND14 Y_NAND13 Y_NAND12 Y_NAND11 Y_NAND10 Y_NAND9 Y_NAND8 Y_NAND7 Y_NAND6 Y_NAND5 Y_NAND4 Y_NAND3 Y_NAND2 Y_NAND1 Y_NAND0
+ Y_OR15 Y_OR14 Y_OR13 Y_OR12 Y_OR11 Y_OR10 Y_OR9 Y_OR8 Y_OR7 Y_OR6 Y_OR5 Y_OR4 Y_OR3 Y_OR2 Y_OR1 Y_OR0
+ Y_NOR15 Y_NOR14 Y_NOR13 Y_NOR12 Y_NOR11 Y_NOR10 Y_NOR9 Y_NOR8 Y_NOR7 Y_NOR6 Y_NOR5 Y_NOR4 Y_NOR3 Y_NOR2 Y_NOR1 Y_NOR0
+ Y_XOR15 Y_XOR14 Y_XOR13 Y_XOR12 Y_XOR11 Y_XOR10 Y_XOR9 Y_XOR8 Y_XOR7 Y_XOR6 Y_XOR5 Y_XOR4 Y_XOR3 Y_XOR2 Y_XOR1 Y_XOR0
+ supply 0 blazerow

* pin loads
CREADY READY 0 10f
CY_AND0 Y_AND0 0 10f
CY_AND1 Y_AND1 0 10f
CY_AND2 Y_AND2 0 10f
CY_AND3 Y_AND3 0 10f
CY_AND4 Y_AND4 0 10f
CY_AND5 Y_AND5 0 10f
CY_AND6 Y_AND6 0 10f
CY_AND7 Y_AND7 0 10f
CY_AND8 Y_AND8 0 10f
CY_AND9 Y_AND9 0 10f
CY_AND10 Y_AND10 0 10f
CY_AND11 Y_AND11 0 10f
CY_AND12 Y_AND12 0 10f
CY_AND13 Y_AND13 0 10f
CY_AND14 Y_AND14 0 10f
CY_AND15 Y_AND15 0 10f
CY_NAND0 Y_NAND0 0 10f
CY_NAND1 Y_NAND1 0 10f
CY_NAND2 Y_NAND2 0 10f
CY_NAND3 Y_NAND3 0 10f
CY_NAND4 Y_NAND4 0 10f
CY_NAND5 Y_NAND5 0 10f
CY_NAND6 Y_NAND6 0 10f
CY_NAND7 Y_NAND7 0 10f
CY_NAND8 Y_NAND8 0 10f
CY_NAND9 Y_NAND9 0 10f
CY_NAND10 Y_NAND10 0 10f
CY_NAND11 Y_NAND11 0 10f
CY_NAND12 Y_NAND12 0 10f
CY_NAND13 Y_NAND13 0 10f
CY_NAND14 Y_NAND14 0 10f
CY_NAND15 Y_NAND15 0 10f
CY_OR0 Y_OR0 0 10f
CY_OR1 Y_OR1 0 10f
CY_OR2 Y_OR2 0 10f
CY_OR3 Y_OR3 0 10f
CY_OR4 Y_OR4 0 10f
CY_OR5 Y_OR5 0 10f
CY_OR6 Y_OR6 0 10f
CY_OR7 Y_OR7 0 10f
CY_OR8 Y_OR8 0 10f
CY_OR9 Y_OR9 0 10f
CY_OR10 Y_OR10 0 10f
CY_OR11 Y_OR11 0 10f
CY_OR12 Y_OR12 0 10f
CY_OR13 Y_OR13 0 10f
CY_OR14 Y_OR14 0 10f
CY_OR15 Y_OR15 0 10f
CY_NOR0 Y_NOR0 0 10f
CY_NOR1 Y_NOR1 0 10f
CY_NOR2 Y_NOR2 0 10f
CY_NOR3 Y_NOR3 0 10f
CY_NOR4 Y_NOR4 0 10f
CY_NOR5 Y_NOR5 0 10f
CY_NOR6 Y_NOR6 0 10f
CY_NOR7 Y_NOR7 0 10f
CY_NOR8 Y_NOR8 0 10f
CY_NOR9 Y_NOR9 0 10f
CY_NOR10 Y_NOR10 0 10f
CY_NOR11 Y_NOR11 0 10f
CY_NOR12 Y_NOR12 0 10f
CY_NOR13 Y_NOR13 0 10f
CY_NOR14 Y_NOR14 0 10f
CY_NOR15 Y_NOR15 0 10f
CY_XOR0 Y_XOR0 0 10f
CY_XOR1 Y_XOR1 0 10f
CY_XOR2 Y_XOR2 0 10f
CY_XOR3 Y_XOR3 0 10f
CY_XOR4 Y_XOR4 0 10f
CY_XOR5 Y_XOR5 0 10f
CY_XOR6 Y_XOR6 0 10f
CY_XOR7 Y_XOR7 0 10f
CY_XOR8 Y_XOR8 0 10f
CY_XOR9 Y_XOR9 0 10f
CY_XOR10 Y_XOR10 0 10f
CY_XOR11 Y_XOR11 0 10f
CY_XOR12 Y_XOR12 0 10f
CY_XOR13 Y_XOR13 0 10f
CY_XOR14 Y_XOR14 0 10f
CY_XOR15 Y_XOR15 0 10f

.tran 50p {tstop} 0 200p uic
.control
save v(CLK) v(xdut.sae) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_and0) v(xdut.ref_and1) v(xdut.ref_and2) v(xdut.ref_and3) v(xdut.ref_nor0) v(xdut.ref_nor1) v(xdut.ref_nor2) v(xdut.ref_nor3) v(Y_AND0) v(Y_AND1) v(Y_AND2) v(Y_AND3) v(Y_AND4) v(Y_AND5) v(Y_AND6) v(Y_AND7) v(Y_AND8) v(Y_AND9) v(Y_AND10) v(Y_AND11) v(Y_AND12) v(Y_AND13) v(Y_AND14) v(Y_AND15) v(Y_NAND0) v(Y_NAND1) v(Y_NAND2) v(Y_NAND3) v(Y_NAND4) v(Y_NAND5) v(Y_NAND6) v(Y_NAND7) v(Y_NAND8) v(Y_NAND9) v(Y_NAND10) v(Y_NAND11) v(Y_NAND12) v(Y_NAND13) v(Y_NAND14) v(Y_NAND15) v(Y_OR0) v(Y_OR1) v(Y_OR2) v(Y_OR3) v(Y_OR4) v(Y_OR5) v(Y_OR6) v(Y_OR7) v(Y_OR8) v(Y_OR9) v(Y_OR10) v(Y_OR11) v(Y_OR12) v(Y_OR13) v(Y_OR14) v(Y_OR15) v(Y_NOR0) v(Y_NOR1) v(Y_NOR2) v(Y_NOR3) v(Y_NOR4) v(Y_NOR5) v(Y_NOR6) v(Y_NOR7) v(Y_NOR8) v(Y_NOR9) v(Y_NOR10) v(Y_NOR11) v(Y_NOR12) v(Y_NOR13) v(Y_NOR14) v(Y_NOR15) v(Y_XOR0) v(Y_XOR1) v(Y_XOR2) v(Y_XOR3) v(Y_XOR4) v(Y_XOR5) v(Y_XOR6) v(Y_XOR7) v(Y_XOR8) v(Y_XOR9) v(Y_XOR10) v(Y_XOR11) v(Y_XOR12) v(Y_XOR13) v(Y_XOR14) v(Y_XOR15)
run
set wr_singlescale
set wr_vecnames
wrdata compute.txt v(CLK) v(xdut.sae) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_and0) v(xdut.ref_and1) v(xdut.ref_and2) v(xdut.ref_and3) v(xdut.ref_nor0) v(xdut.ref_nor1) v(xdut.ref_nor2) v(xdut.ref_nor3) v(Y_AND0) v(Y_AND1) v(Y_AND2) v(Y_AND3) v(Y_AND4) v(Y_AND5) v(Y_AND6) v(Y_AND7) v(Y_AND8) v(Y_AND9) v(Y_AND10) v(Y_AND11) v(Y_AND12) v(Y_AND13) v(Y_AND14) v(Y_AND15) v(Y_NAND0) v(Y_NAND1) v(Y_NAND2) v(Y_NAND3) v(Y_NAND4) v(Y_NAND5) v(Y_NAND6) v(Y_NAND7) v(Y_NAND8) v(Y_NAND9) v(Y_NAND10) v(Y_NAND11) v(Y_NAND12) v(Y_NAND13) v(Y_NAND14) v(Y_NAND15) v(Y_OR0) v(Y_OR1) v(Y_OR2) v(Y_OR3) v(Y_OR4) v(Y_OR5) v(Y_OR6) v(Y_OR7) v(Y_OR8) v(Y_OR9) v(Y_OR10) v(Y_OR11) v(Y_OR12) v(Y_OR13) v(Y_OR14) v(Y_OR15) v(Y_NOR0) v(Y_NOR1) v(Y_NOR2) v(Y_NOR3) v(Y_NOR4) v(Y_NOR5) v(Y_NOR6) v(Y_NOR7) v(Y_NOR8) v(Y_NOR9) v(Y_NOR10) v(Y_NOR11) v(Y_NOR12) v(Y_NOR13) v(Y_NOR14) v(Y_NOR15) v(Y_XOR0) v(Y_XOR1) v(Y_XOR2) v(Y_XOR3) v(Y_XOR4) v(Y_XOR5) v(Y_XOR6) v(Y_XOR7) v(Y_XOR8) v(Y_XOR9) v(Y_XOR10) v(Y_XOR11) v(Y_XOR12) v(Y_XOR13) v(Y_XOR14) v(Y_XOR15)
.endc
.end
