* replica group: AND and NOR reference lines, each with twice a bitline's load
.subckt replica DWL REF_AND REF_NOR PRE_B VDD VSS

* A selected bitline carries two ports, and a selected port that does not
* conduct still takes charge into its middle node. Each line therefore has four
* selected ports, of which one (AND) or three (NOR) conduct, and so sits half
* way between the levels of n = 0 and 1 (AND) or n = 1 and 2 (NOR).

* Port junctions and the wire follow the drawn column, so that every part of a
* line's charge stays twice a bitline's after extraction.

* AND line: one conducting port, three selected idle ports, 28 unselected
XAW0 REF_AND DWL AM0 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD0 AM0 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW1 REF_AND DWL AM1 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD1 AM1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW2 REF_AND DWL AM2 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD2 AM2 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW3 REF_AND DWL AM3 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD3 AM3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW4 REF_AND VSS AM4 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD4 AM4 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW5 REF_AND VSS AM5 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD5 AM5 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW6 REF_AND VSS AM6 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD6 AM6 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW7 REF_AND VSS AM7 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD7 AM7 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW8 REF_AND VSS AM8 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD8 AM8 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW9 REF_AND VSS AM9 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD9 AM9 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW10 REF_AND VSS AM10 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD10 AM10 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW11 REF_AND VSS AM11 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD11 AM11 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW12 REF_AND VSS AM12 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD12 AM12 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW13 REF_AND VSS AM13 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD13 AM13 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW14 REF_AND VSS AM14 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD14 AM14 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW15 REF_AND VSS AM15 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD15 AM15 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW16 REF_AND VSS AM16 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD16 AM16 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW17 REF_AND VSS AM17 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD17 AM17 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW18 REF_AND VSS AM18 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD18 AM18 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW19 REF_AND VSS AM19 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD19 AM19 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW20 REF_AND VSS AM20 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD20 AM20 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW21 REF_AND VSS AM21 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD21 AM21 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW22 REF_AND VSS AM22 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD22 AM22 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW23 REF_AND VSS AM23 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD23 AM23 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW24 REF_AND VSS AM24 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD24 AM24 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW25 REF_AND VSS AM25 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD25 AM25 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW26 REF_AND VSS AM26 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD26 AM26 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW27 REF_AND VSS AM27 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD27 AM27 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW28 REF_AND VSS AM28 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD28 AM28 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW29 REF_AND VSS AM29 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD29 AM29 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW30 REF_AND VSS AM30 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD30 AM30 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XAW31 REF_AND VSS AM31 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XAD31 AM31 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u

* NOR line: three conducting ports, one selected idle port, 28 unselected
XNW0 REF_NOR DWL NM0 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND0 NM0 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW1 REF_NOR DWL NM1 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND1 NM1 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW2 REF_NOR DWL NM2 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND2 NM2 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW3 REF_NOR DWL NM3 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND3 NM3 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW4 REF_NOR VSS NM4 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND4 NM4 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW5 REF_NOR VSS NM5 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND5 NM5 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW6 REF_NOR VSS NM6 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND6 NM6 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW7 REF_NOR VSS NM7 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND7 NM7 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW8 REF_NOR VSS NM8 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND8 NM8 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW9 REF_NOR VSS NM9 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND9 NM9 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW10 REF_NOR VSS NM10 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND10 NM10 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW11 REF_NOR VSS NM11 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND11 NM11 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW12 REF_NOR VSS NM12 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND12 NM12 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW13 REF_NOR VSS NM13 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND13 NM13 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW14 REF_NOR VSS NM14 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND14 NM14 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW15 REF_NOR VSS NM15 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND15 NM15 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW16 REF_NOR VSS NM16 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND16 NM16 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW17 REF_NOR VSS NM17 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND17 NM17 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW18 REF_NOR VSS NM18 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND18 NM18 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW19 REF_NOR VSS NM19 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND19 NM19 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW20 REF_NOR VSS NM20 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND20 NM20 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW21 REF_NOR VSS NM21 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND21 NM21 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW22 REF_NOR VSS NM22 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND22 NM22 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW23 REF_NOR VSS NM23 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND23 NM23 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW24 REF_NOR VSS NM24 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND24 NM24 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW25 REF_NOR VSS NM25 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND25 NM25 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW26 REF_NOR VSS NM26 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND26 NM26 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW27 REF_NOR VSS NM27 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND27 NM27 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW28 REF_NOR VSS NM28 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND28 NM28 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW29 REF_NOR VSS NM29 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND29 NM29 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW30 REF_NOR VSS NM30 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND30 NM30 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u
XNW31 REF_NOR VSS NM31 VSS sg13_lv_nmos w=0.15u l=1u ad=55.5f as=13.5f pd=0.74u ps=0.33u
XND31 NM31 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ad=13.5f as=55.5f pd=0.33u ps=0.74u

* precharge, two per line
XPA0 REF_AND PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPA1 REF_AND PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPN0 REF_NOR PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPN1 REF_NOR PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire
* Twice the extracted RBL wire (12.7 fF) left REF_AND at 0.475 of the one-cell
* drop at typical. 11.5 fF puts both AND-mode levels equally far from it.
CWA REF_AND VSS 11.5f
CWN REF_NOR VSS 11.5f
.ends
