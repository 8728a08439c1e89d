* me_dand2_x1: hand netlist (schematic, no parasitics) for developing char/run.tcl
* until run/me_dand2_x1/me_dand2_x1.rcx.spice (Magic extraction) exists.
.subckt me_dand2_x1 A B CLK X VDD VSS
XMPP D CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMPK D X VDD VDD sg13_lv_pmos w=0.30u l=0.50u
XMNA D A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XMNB n1 B n2 VSS sg13_lv_nmos w=0.30u l=0.13u
XMNF n2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPO X D VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMNO X D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
