blazerow compute bench: write four rows, compute on four pairs and A = B, read two complementary rows
.include cells/blazerow.spice
.include build/stimulus/compute.inc
.option num_threads=1

VDD supply 0 {vdd}

* macro with 10 fF on every output
.include build/stimulus/macro.inc

.tran 50p {tstop} 0 200p uic
.control
save v(CLK) v(xdut.sae) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_and0) v(xdut.ref_and1) v(xdut.ref_and2) v(xdut.ref_and3) v(xdut.ref_nor0) v(xdut.ref_nor1) v(xdut.ref_nor2) v(xdut.ref_nor3) v(Y_AND0) v(Y_AND1) v(Y_AND2) v(Y_AND3) v(Y_AND4) v(Y_AND5) v(Y_AND6) v(Y_AND7) v(Y_AND8) v(Y_AND9) v(Y_AND10) v(Y_AND11) v(Y_AND12) v(Y_AND13) v(Y_AND14) v(Y_AND15) v(Y_NAND0) v(Y_NAND1) v(Y_NAND2) v(Y_NAND3) v(Y_NAND4) v(Y_NAND5) v(Y_NAND6) v(Y_NAND7) v(Y_NAND8) v(Y_NAND9) v(Y_NAND10) v(Y_NAND11) v(Y_NAND12) v(Y_NAND13) v(Y_NAND14) v(Y_NAND15) v(Y_OR0) v(Y_OR1) v(Y_OR2) v(Y_OR3) v(Y_OR4) v(Y_OR5) v(Y_OR6) v(Y_OR7) v(Y_OR8) v(Y_OR9) v(Y_OR10) v(Y_OR11) v(Y_OR12) v(Y_OR13) v(Y_OR14) v(Y_OR15) v(Y_NOR0) v(Y_NOR1) v(Y_NOR2) v(Y_NOR3) v(Y_NOR4) v(Y_NOR5) v(Y_NOR6) v(Y_NOR7) v(Y_NOR8) v(Y_NOR9) v(Y_NOR10) v(Y_NOR11) v(Y_NOR12) v(Y_NOR13) v(Y_NOR14) v(Y_NOR15) v(Y_XOR0) v(Y_XOR1) v(Y_XOR2) v(Y_XOR3) v(Y_XOR4) v(Y_XOR5) v(Y_XOR6) v(Y_XOR7) v(Y_XOR8) v(Y_XOR9) v(Y_XOR10) v(Y_XOR11) v(Y_XOR12) v(Y_XOR13) v(Y_XOR14) v(Y_XOR15) v(op1) v(op0) v(xdut.pre_b) v(xdut.wwl0) v(xdut.wwl5) v(xdut.wwl10) v(xdut.wwl15) v(pd_req) v(ready) v(xdut.pg_en) v(xdut.vgnd) v(xdut.vddp) v(xdut.iso)
run
set wr_singlescale
set wr_vecnames
wrdata compute.txt v(CLK) v(xdut.sae) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_and0) v(xdut.ref_and1) v(xdut.ref_and2) v(xdut.ref_and3) v(xdut.ref_nor0) v(xdut.ref_nor1) v(xdut.ref_nor2) v(xdut.ref_nor3) v(Y_AND0) v(Y_AND1) v(Y_AND2) v(Y_AND3) v(Y_AND4) v(Y_AND5) v(Y_AND6) v(Y_AND7) v(Y_AND8) v(Y_AND9) v(Y_AND10) v(Y_AND11) v(Y_AND12) v(Y_AND13) v(Y_AND14) v(Y_AND15) v(Y_NAND0) v(Y_NAND1) v(Y_NAND2) v(Y_NAND3) v(Y_NAND4) v(Y_NAND5) v(Y_NAND6) v(Y_NAND7) v(Y_NAND8) v(Y_NAND9) v(Y_NAND10) v(Y_NAND11) v(Y_NAND12) v(Y_NAND13) v(Y_NAND14) v(Y_NAND15) v(Y_OR0) v(Y_OR1) v(Y_OR2) v(Y_OR3) v(Y_OR4) v(Y_OR5) v(Y_OR6) v(Y_OR7) v(Y_OR8) v(Y_OR9) v(Y_OR10) v(Y_OR11) v(Y_OR12) v(Y_OR13) v(Y_OR14) v(Y_OR15) v(Y_NOR0) v(Y_NOR1) v(Y_NOR2) v(Y_NOR3) v(Y_NOR4) v(Y_NOR5) v(Y_NOR6) v(Y_NOR7) v(Y_NOR8) v(Y_NOR9) v(Y_NOR10) v(Y_NOR11) v(Y_NOR12) v(Y_NOR13) v(Y_NOR14) v(Y_NOR15) v(Y_XOR0) v(Y_XOR1) v(Y_XOR2) v(Y_XOR3) v(Y_XOR4) v(Y_XOR5) v(Y_XOR6) v(Y_XOR7) v(Y_XOR8) v(Y_XOR9) v(Y_XOR10) v(Y_XOR11) v(Y_XOR12) v(Y_XOR13) v(Y_XOR14) v(Y_XOR15) v(op1) v(op0) v(xdut.pre_b) v(xdut.wwl0) v(xdut.wwl5) v(xdut.wwl10) v(xdut.wwl15) v(pd_req) v(ready) v(xdut.pg_en) v(xdut.vgnd) v(xdut.vddp) v(xdut.iso)
.endc
.end
