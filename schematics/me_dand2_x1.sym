v {xschem version=3.4.7 file_version=1.2
* merit-carry: me_dand2_x1 footed domino AND2 with keeper
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -25 0 0 0.15 0.15 {}
T {B} -55 -5 0 0 0.15 0.15 {}
T {CLK} -55 15 0 0 0.15 0.15 {}
T {X} 55 -5 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {dAND2} -20 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
