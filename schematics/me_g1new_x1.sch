v {xschem version=3.4.7 file_version=1.2
* merit-carry: me_g1new_x1, CDL Group1_new (four footed dynamic nodes, static NOR2 and AOI21), IHP SG13G2 sg13_lv
}
G {}
K {}
V {}
S {}
E {}
T {me_g1new_x1: CDL Group1_new. np32 np10 ng32 ng10 = dynamic nodes ~P32 ~P10 ~G32 ~G10; GP = NOR(np32,np10), GG = AOI21(ng32; np32,ng10)} -120 -720 0 0 0.4 0.4 {}
T {sizing, keepers and stacks: schematics/me_g1new_x1.md} -120 -690 0 0 0.3 0.3 {}
N -40 -520 -20 -520 {lab=CLK}
N 0 -550 0 -570 {lab=np32}
N 0 -490 0 -470 {lab=VDD}
N 0 -520 20 -520 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -520 0 0 {name=MP32P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -520 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=np32}
C {lab_pin.sym} 0 -470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -520 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 200 -520 220 -520 {lab=A3}
N 240 -550 240 -570 {lab=np32}
N 240 -490 240 -470 {lab=p32a}
N 240 -520 260 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -520 0 0 {name=MP32A3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -520 0 0 {name=l5 sig_type=std_logic lab=A3}
C {lab_pin.sym} 240 -570 0 1 {name=l6 sig_type=std_logic lab=np32}
C {lab_pin.sym} 240 -470 0 1 {name=l7 sig_type=std_logic lab=p32a}
C {lab_pin.sym} 260 -520 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 440 -520 460 -520 {lab=B3}
N 480 -550 480 -570 {lab=np32}
N 480 -490 480 -470 {lab=p32a}
N 480 -520 500 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -520 0 0 {name=MP32B3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -520 0 0 {name=l9 sig_type=std_logic lab=B3}
C {lab_pin.sym} 480 -570 0 1 {name=l10 sig_type=std_logic lab=np32}
C {lab_pin.sym} 480 -470 0 1 {name=l11 sig_type=std_logic lab=p32a}
C {lab_pin.sym} 500 -520 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 680 -520 700 -520 {lab=A2}
N 720 -550 720 -570 {lab=p32a}
N 720 -490 720 -470 {lab=p32b}
N 720 -520 740 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=MP32A2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -520 0 0 {name=l13 sig_type=std_logic lab=A2}
C {lab_pin.sym} 720 -570 0 1 {name=l14 sig_type=std_logic lab=p32a}
C {lab_pin.sym} 720 -470 0 1 {name=l15 sig_type=std_logic lab=p32b}
C {lab_pin.sym} 740 -520 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 920 -520 940 -520 {lab=B2}
N 960 -550 960 -570 {lab=p32a}
N 960 -490 960 -470 {lab=p32b}
N 960 -520 980 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -520 0 0 {name=MP32B2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -520 0 0 {name=l17 sig_type=std_logic lab=B2}
C {lab_pin.sym} 960 -570 0 1 {name=l18 sig_type=std_logic lab=p32a}
C {lab_pin.sym} 960 -470 0 1 {name=l19 sig_type=std_logic lab=p32b}
C {lab_pin.sym} 980 -520 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1160 -520 1180 -520 {lab=CLK}
N 1200 -550 1200 -570 {lab=p32b}
N 1200 -490 1200 -470 {lab=VSS}
N 1200 -520 1220 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -520 0 0 {name=MP32F
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -520 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1200 -570 0 1 {name=l22 sig_type=std_logic lab=p32b}
C {lab_pin.sym} 1200 -470 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -520 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1400 -520 1420 -520 {lab=CLK}
N 1440 -550 1440 -570 {lab=ng32}
N 1440 -490 1440 -470 {lab=VDD}
N 1440 -520 1460 -520 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -520 0 0 {name=MG32P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -520 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1440 -570 0 1 {name=l26 sig_type=std_logic lab=ng32}
C {lab_pin.sym} 1440 -470 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -520 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1640 -520 1660 -520 {lab=A3}
N 1680 -550 1680 -570 {lab=ng32}
N 1680 -490 1680 -470 {lab=g32a}
N 1680 -520 1700 -520 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -520 0 0 {name=MG32A3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -520 0 0 {name=l29 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1680 -570 0 1 {name=l30 sig_type=std_logic lab=ng32}
C {lab_pin.sym} 1680 -470 0 1 {name=l31 sig_type=std_logic lab=g32a}
C {lab_pin.sym} 1700 -520 0 1 {name=l32 sig_type=std_logic lab=VSS}
N -40 -320 -20 -320 {lab=B3}
N 0 -350 0 -370 {lab=ng32}
N 0 -290 0 -270 {lab=g32a}
N 0 -320 20 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -320 0 0 {name=MG32B3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -320 0 0 {name=l33 sig_type=std_logic lab=B3}
C {lab_pin.sym} 0 -370 0 1 {name=l34 sig_type=std_logic lab=ng32}
C {lab_pin.sym} 0 -270 0 1 {name=l35 sig_type=std_logic lab=g32a}
C {lab_pin.sym} 20 -320 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 200 -320 220 -320 {lab=A3}
N 240 -350 240 -370 {lab=g32a}
N 240 -290 240 -270 {lab=g32b}
N 240 -320 260 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -320 0 0 {name=MG32C3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -320 0 0 {name=l37 sig_type=std_logic lab=A3}
C {lab_pin.sym} 240 -370 0 1 {name=l38 sig_type=std_logic lab=g32a}
C {lab_pin.sym} 240 -270 0 1 {name=l39 sig_type=std_logic lab=g32b}
C {lab_pin.sym} 260 -320 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 440 -320 460 -320 {lab=A2}
N 480 -350 480 -370 {lab=g32a}
N 480 -290 480 -270 {lab=g32c}
N 480 -320 500 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -320 0 0 {name=MG32C2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -320 0 0 {name=l41 sig_type=std_logic lab=A2}
C {lab_pin.sym} 480 -370 0 1 {name=l42 sig_type=std_logic lab=g32a}
C {lab_pin.sym} 480 -270 0 1 {name=l43 sig_type=std_logic lab=g32c}
C {lab_pin.sym} 500 -320 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 680 -320 700 -320 {lab=B3}
N 720 -350 720 -370 {lab=g32b}
N 720 -290 720 -270 {lab=g32d}
N 720 -320 740 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MG32D3
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -320 0 0 {name=l45 sig_type=std_logic lab=B3}
C {lab_pin.sym} 720 -370 0 1 {name=l46 sig_type=std_logic lab=g32b}
C {lab_pin.sym} 720 -270 0 1 {name=l47 sig_type=std_logic lab=g32d}
C {lab_pin.sym} 740 -320 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 920 -320 940 -320 {lab=B2}
N 960 -350 960 -370 {lab=g32c}
N 960 -290 960 -270 {lab=g32d}
N 960 -320 980 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -320 0 0 {name=MG32D2
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -320 0 0 {name=l49 sig_type=std_logic lab=B2}
C {lab_pin.sym} 960 -370 0 1 {name=l50 sig_type=std_logic lab=g32c}
C {lab_pin.sym} 960 -270 0 1 {name=l51 sig_type=std_logic lab=g32d}
C {lab_pin.sym} 980 -320 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1160 -320 1180 -320 {lab=CLK}
N 1200 -350 1200 -370 {lab=g32d}
N 1200 -290 1200 -270 {lab=VSS}
N 1200 -320 1220 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -320 0 0 {name=MG32F
l=0.13u
w=1.01u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -320 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1200 -370 0 1 {name=l54 sig_type=std_logic lab=g32d}
C {lab_pin.sym} 1200 -270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -320 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1400 -320 1420 -320 {lab=CLK}
N 1440 -350 1440 -370 {lab=np10}
N 1440 -290 1440 -270 {lab=VDD}
N 1440 -320 1460 -320 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -320 0 0 {name=MP10P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -320 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1440 -370 0 1 {name=l58 sig_type=std_logic lab=np10}
C {lab_pin.sym} 1440 -270 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -320 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1640 -320 1660 -320 {lab=A1}
N 1680 -350 1680 -370 {lab=np10}
N 1680 -290 1680 -270 {lab=p10a}
N 1680 -320 1700 -320 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -320 0 0 {name=MP10A1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -320 0 0 {name=l61 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1680 -370 0 1 {name=l62 sig_type=std_logic lab=np10}
C {lab_pin.sym} 1680 -270 0 1 {name=l63 sig_type=std_logic lab=p10a}
C {lab_pin.sym} 1700 -320 0 1 {name=l64 sig_type=std_logic lab=VSS}
N -40 -120 -20 -120 {lab=B1}
N 0 -150 0 -170 {lab=np10}
N 0 -90 0 -70 {lab=p10a}
N 0 -120 20 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=MP10B1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -120 0 0 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} 0 -170 0 1 {name=l66 sig_type=std_logic lab=np10}
C {lab_pin.sym} 0 -70 0 1 {name=l67 sig_type=std_logic lab=p10a}
C {lab_pin.sym} 20 -120 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 200 -120 220 -120 {lab=A0}
N 240 -150 240 -170 {lab=p10a}
N 240 -90 240 -70 {lab=p10b}
N 240 -120 260 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MP10A0
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -120 0 0 {name=l69 sig_type=std_logic lab=A0}
C {lab_pin.sym} 240 -170 0 1 {name=l70 sig_type=std_logic lab=p10a}
C {lab_pin.sym} 240 -70 0 1 {name=l71 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 260 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 440 -120 460 -120 {lab=B0}
N 480 -150 480 -170 {lab=p10a}
N 480 -90 480 -70 {lab=p10b}
N 480 -120 500 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -120 0 0 {name=MP10B0
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -120 0 0 {name=l73 sig_type=std_logic lab=B0}
C {lab_pin.sym} 480 -170 0 1 {name=l74 sig_type=std_logic lab=p10a}
C {lab_pin.sym} 480 -70 0 1 {name=l75 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 500 -120 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 680 -120 700 -120 {lab=CLK}
N 720 -150 720 -170 {lab=p10b}
N 720 -90 720 -70 {lab=VSS}
N 720 -120 740 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MP10F
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -120 0 0 {name=l77 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -170 0 1 {name=l78 sig_type=std_logic lab=p10b}
C {lab_pin.sym} 720 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -120 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 920 -120 940 -120 {lab=CLK}
N 960 -150 960 -170 {lab=ng10}
N 960 -90 960 -70 {lab=VDD}
N 960 -120 980 -120 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -120 0 0 {name=MG10P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -120 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 -170 0 1 {name=l82 sig_type=std_logic lab=ng10}
C {lab_pin.sym} 960 -70 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -120 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 1160 -120 1180 -120 {lab=A1}
N 1200 -150 1200 -170 {lab=ng10}
N 1200 -90 1200 -70 {lab=g10a}
N 1200 -120 1220 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=MG10A1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -120 0 0 {name=l85 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1200 -170 0 1 {name=l86 sig_type=std_logic lab=ng10}
C {lab_pin.sym} 1200 -70 0 1 {name=l87 sig_type=std_logic lab=g10a}
C {lab_pin.sym} 1220 -120 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1400 -120 1420 -120 {lab=B1}
N 1440 -150 1440 -170 {lab=ng10}
N 1440 -90 1440 -70 {lab=g10a}
N 1440 -120 1460 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -120 0 0 {name=MG10B1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -120 0 0 {name=l89 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1440 -170 0 1 {name=l90 sig_type=std_logic lab=ng10}
C {lab_pin.sym} 1440 -70 0 1 {name=l91 sig_type=std_logic lab=g10a}
C {lab_pin.sym} 1460 -120 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 1640 -120 1660 -120 {lab=A1}
N 1680 -150 1680 -170 {lab=g10a}
N 1680 -90 1680 -70 {lab=g10b}
N 1680 -120 1700 -120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -120 0 0 {name=MG10C1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -120 0 0 {name=l93 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1680 -170 0 1 {name=l94 sig_type=std_logic lab=g10a}
C {lab_pin.sym} 1680 -70 0 1 {name=l95 sig_type=std_logic lab=g10b}
C {lab_pin.sym} 1700 -120 0 1 {name=l96 sig_type=std_logic lab=VSS}
N -40 80 -20 80 {lab=A0}
N 0 50 0 30 {lab=g10a}
N 0 110 0 130 {lab=g10c}
N 0 80 20 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=MG10C0
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 80 0 0 {name=l97 sig_type=std_logic lab=A0}
C {lab_pin.sym} 0 30 0 1 {name=l98 sig_type=std_logic lab=g10a}
C {lab_pin.sym} 0 130 0 1 {name=l99 sig_type=std_logic lab=g10c}
C {lab_pin.sym} 20 80 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 200 80 220 80 {lab=B1}
N 240 50 240 30 {lab=g10b}
N 240 110 240 130 {lab=g10d}
N 240 80 260 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 0 {name=MG10D1
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 80 0 0 {name=l101 sig_type=std_logic lab=B1}
C {lab_pin.sym} 240 30 0 1 {name=l102 sig_type=std_logic lab=g10b}
C {lab_pin.sym} 240 130 0 1 {name=l103 sig_type=std_logic lab=g10d}
C {lab_pin.sym} 260 80 0 1 {name=l104 sig_type=std_logic lab=VSS}
N 440 80 460 80 {lab=B0}
N 480 50 480 30 {lab=g10c}
N 480 110 480 130 {lab=g10d}
N 480 80 500 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MG10D0
l=0.13u
w=0.675u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 80 0 0 {name=l105 sig_type=std_logic lab=B0}
C {lab_pin.sym} 480 30 0 1 {name=l106 sig_type=std_logic lab=g10c}
C {lab_pin.sym} 480 130 0 1 {name=l107 sig_type=std_logic lab=g10d}
C {lab_pin.sym} 500 80 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 680 80 700 80 {lab=CLK}
N 720 50 720 30 {lab=g10d}
N 720 110 720 130 {lab=VSS}
N 720 80 740 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MG10F
l=0.13u
w=1.01u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 80 0 0 {name=l109 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 30 0 1 {name=l110 sig_type=std_logic lab=g10d}
C {lab_pin.sym} 720 130 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 80 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 920 80 940 80 {lab=np32}
N 960 50 960 30 {lab=gpm}
N 960 110 960 130 {lab=VDD}
N 960 80 980 80 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 80 0 0 {name=MGPP1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 80 0 0 {name=l113 sig_type=std_logic lab=np32}
C {lab_pin.sym} 960 30 0 1 {name=l114 sig_type=std_logic lab=gpm}
C {lab_pin.sym} 960 130 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 80 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 1160 80 1180 80 {lab=np10}
N 1200 50 1200 30 {lab=GP}
N 1200 110 1200 130 {lab=gpm}
N 1200 80 1220 80 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 80 0 0 {name=MGPP2
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 80 0 0 {name=l117 sig_type=std_logic lab=np10}
C {lab_pin.sym} 1200 30 0 1 {name=l118 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1200 130 0 1 {name=l119 sig_type=std_logic lab=gpm}
C {lab_pin.sym} 1220 80 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 1400 80 1420 80 {lab=np32}
N 1440 50 1440 30 {lab=GP}
N 1440 110 1440 130 {lab=VSS}
N 1440 80 1460 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 80 0 0 {name=MGPN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 80 0 0 {name=l121 sig_type=std_logic lab=np32}
C {lab_pin.sym} 1440 30 0 1 {name=l122 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1440 130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 80 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 1640 80 1660 80 {lab=np10}
N 1680 50 1680 30 {lab=GP}
N 1680 110 1680 130 {lab=VSS}
N 1680 80 1700 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 80 0 0 {name=MGPN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 80 0 0 {name=l125 sig_type=std_logic lab=np10}
C {lab_pin.sym} 1680 30 0 1 {name=l126 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1680 130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 80 0 1 {name=l128 sig_type=std_logic lab=VSS}
N -40 280 -20 280 {lab=ng32}
N 0 250 0 230 {lab=GG}
N 0 310 0 330 {lab=VDD}
N 0 280 20 280 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 280 0 0 {name=MGGP1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 280 0 0 {name=l129 sig_type=std_logic lab=ng32}
C {lab_pin.sym} 0 230 0 1 {name=l130 sig_type=std_logic lab=GG}
C {lab_pin.sym} 0 330 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l132 sig_type=std_logic lab=VDD}
N 200 280 220 280 {lab=np32}
N 240 250 240 230 {lab=ggp}
N 240 310 240 330 {lab=VDD}
N 240 280 260 280 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 280 0 0 {name=MGGP2
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 200 280 0 0 {name=l133 sig_type=std_logic lab=np32}
C {lab_pin.sym} 240 230 0 1 {name=l134 sig_type=std_logic lab=ggp}
C {lab_pin.sym} 240 330 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 280 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 440 280 460 280 {lab=ng10}
N 480 250 480 230 {lab=GG}
N 480 310 480 330 {lab=ggp}
N 480 280 500 280 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 280 0 0 {name=MGGP3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 280 0 0 {name=l137 sig_type=std_logic lab=ng10}
C {lab_pin.sym} 480 230 0 1 {name=l138 sig_type=std_logic lab=GG}
C {lab_pin.sym} 480 330 0 1 {name=l139 sig_type=std_logic lab=ggp}
C {lab_pin.sym} 500 280 0 1 {name=l140 sig_type=std_logic lab=VDD}
N 680 280 700 280 {lab=ng32}
N 720 250 720 230 {lab=GG}
N 720 310 720 330 {lab=ggn}
N 720 280 740 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=MGGN1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 280 0 0 {name=l141 sig_type=std_logic lab=ng32}
C {lab_pin.sym} 720 230 0 1 {name=l142 sig_type=std_logic lab=GG}
C {lab_pin.sym} 720 330 0 1 {name=l143 sig_type=std_logic lab=ggn}
C {lab_pin.sym} 740 280 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 920 280 940 280 {lab=np32}
N 960 250 960 230 {lab=ggn}
N 960 310 960 330 {lab=VSS}
N 960 280 980 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=MGGN2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 280 0 0 {name=l145 sig_type=std_logic lab=np32}
C {lab_pin.sym} 960 230 0 1 {name=l146 sig_type=std_logic lab=ggn}
C {lab_pin.sym} 960 330 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 280 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 1160 280 1180 280 {lab=ng10}
N 1200 250 1200 230 {lab=ggn}
N 1200 310 1200 330 {lab=VSS}
N 1200 280 1220 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 280 0 0 {name=MGGN3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 280 0 0 {name=l149 sig_type=std_logic lab=ng10}
C {lab_pin.sym} 1200 230 0 1 {name=l150 sig_type=std_logic lab=ggn}
C {lab_pin.sym} 1200 330 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 -620 0 0 {name=p1 lab=A0}
C {ipin.sym} -20 -620 0 0 {name=p2 lab=A1}
C {ipin.sym} 60 -620 0 0 {name=p3 lab=A2}
C {ipin.sym} 140 -620 0 0 {name=p4 lab=A3}
C {ipin.sym} 220 -620 0 0 {name=p5 lab=B0}
C {ipin.sym} 300 -620 0 0 {name=p6 lab=B1}
C {ipin.sym} 380 -620 0 0 {name=p7 lab=B2}
C {ipin.sym} 460 -620 0 0 {name=p8 lab=B3}
C {ipin.sym} 540 -620 0 0 {name=p9 lab=CLK}
C {opin.sym} 620 -620 0 0 {name=p10 lab=GG}
C {opin.sym} 700 -620 0 0 {name=p11 lab=GP}
C {iopin.sym} 780 -620 0 0 {name=p12 lab=VDD}
C {iopin.sym} 860 -620 0 0 {name=p13 lab=VSS}
