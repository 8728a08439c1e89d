* reference schematic netlist for the LVS self-test (a frozen copy of scripts/sch2spice.sh me_dand2_x1 output)
.subckt me_dand2_x1 A B CLK X VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MMPP D CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMPK D X VDD VDD sg13_lv_pmos w=0.3u l=0.65u ng=1 m=1
MMNA D A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNB n1 B n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNF n2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMPO X D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MMNO X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
