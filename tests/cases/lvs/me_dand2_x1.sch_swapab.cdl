* LVS case, schematic side: me_dand2_x1.ref.cdl with one change, compared by run.sh with the
* real layout of me_dand2_x1 (netgen: run/me_dand2_x1/me_dand2_x1.lvs.spice; the kit's KLayout
* deck: run/me_dand2_x1/me_dand2_x1.gds).  MNB is drawn 0.30 wide, L 0.13.
* Change: A and B exchanged: this schematic has B at the top of the stack (next to D) and A in
* the middle.  Expect: netgen FAIL (pins), kit deck FAIL (pin A of the layout is pin B).
.subckt me_dand2_x1 A B CLK X VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MMPP D CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMPK D X VDD VDD sg13_lv_pmos w=0.3u l=0.65u ng=1 m=1
MMNA D B n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNB n1 A n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNF n2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMPO X D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MMNO X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
