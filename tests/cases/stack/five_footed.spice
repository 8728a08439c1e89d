* A conventional footed domino node five high: X = (A|E) B C D, with the foot; A and E in
* parallel at the top level (one level), a keeper and the output inverter.  Written for
* tests/t2_func.tcl's stack cases: scripts/stack.tcl must give "DYN dn stack 5 footed" and
* "DYNAMIC 1".
.subckt five A B C D E CLK X VDD VSS
XPRE dn CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XKEEP dn X VDD VDD sg13_lv_pmos w=0.30u l=0.65u
XNA dn A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNE n1 E dn VSS sg13_lv_nmos w=0.30u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNC n2 C n3 VSS sg13_lv_nmos w=0.675u l=0.13u
XND n3 D n4 VSS sg13_lv_nmos w=1.01u l=0.13u
XNF n4 CLK VSS VSS sg13_lv_nmos w=1.52u l=0.13u
XOP X dn VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XON X dn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
