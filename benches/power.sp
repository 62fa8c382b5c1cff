blazerow power bench: continuous two-row compute at 100 MHz
.include cells/blazerow.spice
.include build/stimulus/power.inc
.option num_threads=1

VDD supply 0 {vdd}

* macro with 10 fF on every output
XDUT CLK RST_N OP1 OP0 A3 A2 A1 A0 B3 B2 B1 B0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ PD_REQ READY
+ Y_AND15 Y_AND14 Y_AND13 Y_AND12 Y_AND11 Y_AND10 Y_AND9 Y_AND8 Y_AND7 Y_AND6 Y_AND5 Y_AND4 Y_AND3 Y_AND2 Y_AND1 Y_AND0
+ Y_NAND15 Y_NAND14 Y_NAND13 Y_NAND12 Y_NAND11 Y_NAND10 Y_NAND9 Y_NAND8 Y_NAND7 Y_NAND6 Y_NAND5 Y_NAND4 Y_NAND3 Y_NAND2 Y_NAND1 Y_NAND0
+ Y_OR15 Y_OR14 Y_OR13 Y_OR12 Y_OR11 Y_OR10 Y_OR9 Y_OR8 Y_OR7 Y_OR6 Y_OR5 Y_OR4 Y_OR3 Y_OR2 Y_OR1 Y_OR0
+ Y_NOR15 Y_NOR14 Y_NOR13 Y_NOR12 Y_NOR11 Y_NOR10 Y_NOR9 Y_NOR8 Y_NOR7 Y_NOR6 Y_NOR5 Y_NOR4 Y_NOR3 Y_NOR2 Y_NOR1 Y_NOR0
+ Y_XOR15 Y_XOR14 Y_XOR13 Y_XOR12 Y_XOR11 Y_XOR10 Y_XOR9 Y_XOR8 Y_XOR7 Y_XOR6 Y_XOR5 Y_XOR4 Y_XOR3 Y_XOR2 Y_XOR1 Y_XOR0
+ supply 0 blazerow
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
run
* four whole periods, edges 2 to 6 (25 ns to 65 ns)
meas tran supply_current AVG i(VDD) from=25n to=65n
meas tran supply_voltage AVG v(supply) from=25n to=65n
let power_mw = -supply_current * supply_voltage * 1000
echo "power_mw = $&power_mw"
.endc
.end
