v {xschem version=3.4.7 file_version=1.2
* merit-carry: me_g1new_x1 CDL Group1_new (GG, GP of equations (1)-(2))
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=A1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=B2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=B3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=CLK dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=GG dir=out}
B 5 77.5 7.5 82.5 12.5 {name=GP dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A0} -55 -85 0 0 0.15 0.15 {}
T {A1} -55 -65 0 0 0.15 0.15 {}
T {A2} -55 -45 0 0 0.15 0.15 {}
T {A3} -55 -25 0 0 0.15 0.15 {}
T {B0} -55 -5 0 0 0.15 0.15 {}
T {B1} -55 15 0 0 0.15 0.15 {}
T {B2} -55 35 0 0 0.15 0.15 {}
T {B3} -55 55 0 0 0.15 0.15 {}
T {CLK} -55 75 0 0 0.15 0.15 {}
T {GG} 55 -15 0 1 0.15 0.15 {}
T {GP} 55 5 0 1 0.15 0.15 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
T {Group1_new} -25 -40 0 0 0.2 0.2 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
