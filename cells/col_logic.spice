* column output logic: SAME captured at SAE, OR/NOR taken from AND/NAND when one row is read, XOR, pin drivers
.subckt col_logic AND NAND OR NOR SAME SAE ISO Y_AND Y_NAND Y_OR Y_NOR Y_XOR VDD VSS

* local SAE complement
XSEN SAEB SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSEP SAEB SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* SAME flip-flop, master open while SAE is low
XMTN M SAEB SAME VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMTP M SAE SAME VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMIN MB M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMIP MB M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK1 M SAE MKN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK2 MKN MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK3 M SAEB MKP VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK4 MKP MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave open while SAE is high; SL is SAME as captured at the rising edge
XSTN SLB SAE MB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSTP SLB SAEB MB VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSIN SL SLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSIP SL SLB VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XSK1 SLB SAEB SKN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSK2 SKN SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSK3 SLB SAE SKP VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSK4 SKP SL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OR = SL ? AND : OR, NOR = SL ? NAND : NOR (inverted here, restored by the pin drivers)
XORN1 ORB SL ORNA VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XORN2 ORNA AND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XORN3 ORB SLB ORNB VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XORN4 ORNB OR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XORP1 ORPM SL VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XORP2 ORPM AND VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XORP3 ORB SLB ORPM VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XORP4 ORB OR ORPM VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNRN1 NORB SL NRNA VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNRN2 NRNA NAND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNRN3 NORB SLB NRNB VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    $ the NOR pin rises last at slow
XNRN4 NRNB NOR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNRP1 NRPM SL VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNRP2 NRPM NAND VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNRP3 NORB SLB NRPM VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNRP4 NORB NOR NRPM VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* XOR = not (SL or AND or NOR)
XXN1 XO SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XXN2 XO AND VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XXN3 XO NOR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XXP1 XP1 SL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XXP2 XP2 AND XP1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XXP3 XO NOR XP2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XXIN XOB XO VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XXIP XOB XO VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u    $ the XOR pin falls last at slow, 85 C

* pin drivers, 10 fF each
* The pull-ups of a column share one supply switch on ISO, so the low clamps never
* fight a driver during the cycle after release when ISO is still high. With a
* series device in every driver the NOR pin rose about 70 ps later at slow. The
* switch is on whenever VDDP is up, so its width adds no leakage.
XPSW PIN_SUPPLY ISO VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u    $ up to four pins of a column rise at once
XDAN Y_AND NAND VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XDAP Y_AND NAND PIN_SUPPLY VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u    $ leaks 3.4 nA at fast in light sleep with its pin low
XCAN Y_AND ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDNN Y_NAND AND VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XDNP Y_NAND AND PIN_SUPPLY VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XCNN Y_NAND ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDON Y_OR ORB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XDOP Y_OR ORB PIN_SUPPLY VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XCON Y_OR ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDRN Y_NOR NORB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XDRP Y_NOR NORB PIN_SUPPLY VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XCRN Y_NOR ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDXN Y_XOR XOB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XDXP Y_XOR XOB PIN_SUPPLY VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XCXN Y_XOR ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire
CSAEB SAEB VSS 0.2f
CM M VSS 0.2f
CMB MB VSS 0.2f
CSLB SLB VSS 0.2f
CSL SL VSS 0.2f
CORB ORB VSS 0.2f
CNORB NORB VSS 0.2f
CXO XO VSS 0.2f
CXOB XOB VSS 0.2f
CPIN_SUPPLY PIN_SUPPLY VSS 0.5f
COY_AND Y_AND VSS 2f
COY_NAND Y_NAND VSS 2f
COY_OR Y_OR VSS 2f
COY_NOR Y_NOR VSS 2f
COY_XOR Y_XOR VSS 2f
.ends
