* LVS case, schematic side: me_dand2_x1.ref.cdl with one change, compared by run.sh with the
* real layout of me_dand2_x1 (netgen: run/me_dand2_x1/me_dand2_x1.lvs.spice; the kit's KLayout
* deck: run/me_dand2_x1/me_dand2_x1.gds).  MNB is drawn W 0.30, L 0.13.
* Change: MNB w 0.3 -> 0.3027 (+0.9 %; 0.896 % of the mean of the two, netgen's delta).
* Expect: netgen PASS (just inside the kit setup's 1 %).  Kit deck FAIL: it sets no tolerance
* for MOS devices, so KLayout compares W and L to a relative 1e-6 (its default); 0.9 % off is
* a mismatch there (UNMET.md row 11, tests/cases/lvs/README.md).
.subckt me_dand2_x1 A B CLK X VDD VSS
*.PININFO A:I B:I CLK:I X:O VDD:B VSS:B
MMPP D CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMPK D X VDD VDD sg13_lv_pmos w=0.3u l=0.65u ng=1 m=1
MMNA D A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNB n1 B n2 VSS sg13_lv_nmos w=0.3027u l=0.13u ng=1 m=1
MMNF n2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMPO X D VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MMNO X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
