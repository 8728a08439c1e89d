* LVS self-test: the same layout-like netlist written with M-lines (no subcircuit calls),
* bare SI values, nets renamed.  Expect: PASS.
.subckt me_dand2_x1 A B CLK X VDD VSS
M10 VSS CLK s2 VSS sg13_lv_nmos w=3e-07 l=1.3e-07
M11 dn X VDD VDD sg13_lv_pmos W=0.3U L=0.65U
M12 s2 B s1 VSS sg13_lv_nmos w=0.3u l=0.13u
M13 VDD CLK dn VDD sg13_lv_pmos w=0.3u l=0.13u
M14 s1 A dn VSS sg13_lv_nmos w=0.3u l=0.13u
M15 X dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
M16 VDD dn X VDD sg13_lv_pmos w=0.4u l=0.13u
.ends
