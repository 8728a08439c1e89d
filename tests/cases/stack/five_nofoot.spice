* five_footed.spice with the foot removed (D's device goes straight to VSS): the node is
* four high and unfooted; scripts/stack.tcl must say "DYN dn stack 4 unfooted".
.subckt five A B C D E CLK X VDD VSS
XPRE dn CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XKEEP dn X VDD VDD sg13_lv_pmos w=0.30u l=0.65u
XNA dn A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNE n1 E dn VSS sg13_lv_nmos w=0.30u l=0.13u
XNB n1 B n2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNC n2 C n3 VSS sg13_lv_nmos w=0.675u l=0.13u
XND n3 D VSS VSS sg13_lv_nmos w=1.01u l=0.13u
XOP X dn VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XON X dn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
