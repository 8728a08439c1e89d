* LVS case, schematic side: me_dand2_x1.ref.cdl with one change, compared by run.sh with the
* real layout of me_dand2_x1 (netgen: run/me_dand2_x1/me_dand2_x1.lvs.spice; the kit's KLayout
* deck: run/me_dand2_x1/me_dand2_x1.gds).  MNB is drawn W 0.30, L 0.13.
* Change: MNB l 0.13 -> 0.12857 (-1.1 %; 1.106 % of the mean of the two, netgen's delta).
* Expect: netgen FAIL (property l: just past the kit setup's 1 %, ihp-sg13g2_setup.tcl
* lines 136 and 145), kit deck FAIL (device MNB, L).
.subckt me_dand2_x1 A B CLK X VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MMPP D CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMPK D X VDD VDD sg13_lv_pmos w=0.3u l=0.65u ng=1 m=1
MMNA D A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNB n1 B n2 VSS sg13_lv_nmos w=0.3u l=0.12857u ng=1 m=1
MMNF n2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMPO X D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MMNO X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
