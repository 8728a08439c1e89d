* me_g1new_x1: CDL Group1_new (Perri & Corsonello Fig. 3), four footed dynamic nodes, no keepers
.subckt me_g1new_x1 A0 A1 A2 A3 B0 B1 B2 B3 CLK GG GP VDD VSS
* ~P32 = ~((a3+b3)(a2+b2))
XMP32P  np32 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP32A3 np32 A3 p32a VSS sg13_lv_nmos w=0.30u l=0.13u
XMP32B3 np32 B3 p32a VSS sg13_lv_nmos w=0.30u l=0.13u
XMP32A2 p32a A2 p32b VSS sg13_lv_nmos w=0.45u l=0.13u
XMP32B2 p32a B2 p32b VSS sg13_lv_nmos w=0.45u l=0.13u
XMP32F  p32b CLK VSS VSS sg13_lv_nmos w=0.675u l=0.13u
* ~G32 = ~(g3 + p3 g2) = ~((a3+b3)(a3 b3 + a2 b2))
XMG32P  ng32 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMG32A3 ng32 A3 g32a VSS sg13_lv_nmos w=0.30u l=0.13u
XMG32B3 ng32 B3 g32a VSS sg13_lv_nmos w=0.30u l=0.13u
XMG32C3 g32a A3 g32b VSS sg13_lv_nmos w=0.45u l=0.13u
XMG32D3 g32b B3 g32d VSS sg13_lv_nmos w=0.675u l=0.13u
XMG32C2 g32a A2 g32c VSS sg13_lv_nmos w=0.45u l=0.13u
XMG32D2 g32c B2 g32d VSS sg13_lv_nmos w=0.675u l=0.13u
XMG32F  g32d CLK VSS VSS sg13_lv_nmos w=1.01u l=0.13u
* ~P10
XMP10P  np10 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP10A1 np10 A1 p10a VSS sg13_lv_nmos w=0.30u l=0.13u
XMP10B1 np10 B1 p10a VSS sg13_lv_nmos w=0.30u l=0.13u
XMP10A0 p10a A0 p10b VSS sg13_lv_nmos w=0.45u l=0.13u
XMP10B0 p10a B0 p10b VSS sg13_lv_nmos w=0.45u l=0.13u
XMP10F  p10b CLK VSS VSS sg13_lv_nmos w=0.675u l=0.13u
* ~G10
XMG10P  ng10 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMG10A1 ng10 A1 g10a VSS sg13_lv_nmos w=0.30u l=0.13u
XMG10B1 ng10 B1 g10a VSS sg13_lv_nmos w=0.30u l=0.13u
XMG10C1 g10a A1 g10b VSS sg13_lv_nmos w=0.45u l=0.13u
XMG10D1 g10b B1 g10d VSS sg13_lv_nmos w=0.675u l=0.13u
XMG10C0 g10a A0 g10c VSS sg13_lv_nmos w=0.45u l=0.13u
XMG10D0 g10c B0 g10d VSS sg13_lv_nmos w=0.675u l=0.13u
XMG10F  g10d CLK VSS VSS sg13_lv_nmos w=1.01u l=0.13u
* GP = NOR(~P32, ~P10)
XMGPP1 gpm np32 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMGPP2 GP np10 gpm VDD sg13_lv_pmos w=0.40u l=0.13u
XMGPN1 GP np32 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMGPN2 GP np10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* GG = ~(~G32 (~P32 + ~G10)) = G32 + P32 G10
XMGGP1 GG ng32 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XMGGP2 ggp np32 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMGGP3 GG ng10 ggp VDD sg13_lv_pmos w=0.60u l=0.13u
XMGGN1 GG ng32 ggn VSS sg13_lv_nmos w=0.45u l=0.13u
XMGGN2 ggn np32 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMGGN3 ggn ng10 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends
