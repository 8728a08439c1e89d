* LVS self-test: hand-written layout-like netlist (Magic ext2spice lvs style) of me_dand2_x1.
* Devices and internal nets renamed and reordered, source/drain swapped on some devices,
* bulk of the nmos on "VSS" (Magic would connect it through the p-tap).  keeper (X1) drawn with the old L=0.50. Expect: FAIL (property l).
.subckt me_dand2_x1 A B CLK X VDD VSS
X0 VSS CLK a_20_n VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 dyn X VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u
X2 a_20_n B a_10_n VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X3 VDD CLK dyn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X4 a_10_n A dyn VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X5 X dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X6 VDD dyn X VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u
.ends
