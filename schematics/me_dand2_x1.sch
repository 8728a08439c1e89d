v {xschem version=3.4.7 file_version=1.2
* merit-carry: me_dand2_x1, footed domino AND2 with keeper (IHP SG13G2, sg13_lv)
}
G {}
K {}
V {}
S {}
E {}
T {me_dand2_x1: footed domino AND2 + keeper. D = dynamic node, n1/n2 = stack nodes.} -120 -520 0 0 0.4 0.4 {}
T {sizing: schematics/me_dand2_x1.md} -120 -490 0 0 0.3 0.3 {}
N 160 -400 180 -400 {lab=CLK}
N 220 -430 220 -450 {lab=VDD}
N 220 -370 220 -350 {lab=D}
N 220 -400 240 -400 {lab=VDD}
N 360 -400 380 -400 {lab=X}
N 420 -430 420 -450 {lab=VDD}
N 420 -370 420 -350 {lab=D}
N 420 -400 440 -400 {lab=VDD}
N 160 -240 180 -240 {lab=A}
N 220 -270 220 -290 {lab=D}
N 220 -240 240 -240 {lab=VSS}
N 220 -210 220 -190 {lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=ln1 sig_type=std_logic lab=n1}
N 160 -160 180 -160 {lab=B}
N 220 -160 240 -160 {lab=VSS}
N 220 -130 220 -110 {lab=n2}
C {lab_pin.sym} 220 -120 0 1 {name=ln2 sig_type=std_logic lab=n2}
N 160 -80 180 -80 {lab=CLK}
N 220 -50 220 -30 {lab=VSS}
N 220 -80 240 -80 {lab=VSS}
N 560 -400 580 -400 {lab=D}
N 620 -430 620 -450 {lab=VDD}
N 620 -370 620 -350 {lab=X}
N 620 -400 640 -400 {lab=VDD}
N 560 -240 580 -240 {lab=D}
N 620 -210 620 -190 {lab=VSS}
N 620 -270 620 -290 {lab=X}
N 620 -240 640 -240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPK
l=0.65u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MNF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPO
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MNO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -400 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -450 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -350 0 1 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 -400 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -400 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -450 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -350 0 1 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -240 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -290 0 1 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 -240 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -160 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 -160 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -80 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -80 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -400 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -450 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 -400 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -240 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -190 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -290 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 -240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -100 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} 0 -280 0 0 {name=p4 lab=X}
C {iopin.sym} -100 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p6 lab=VSS}
