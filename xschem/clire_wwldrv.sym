v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82 -62 -78 -58 {name=A dir=in}
T {A} -55 -66 0 0 0.12 0.12 {}
L 4 -80 -40 -60 -40 {}
B 5 -82 -42 -78 -38 {name=B dir=in}
T {B} -55 -46 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
B 5 -82 -22 -78 -18 {name=C dir=in}
T {C} -55 -26 0 0 0.12 0.12 {}
L 4 60 -60 80 -60 {}
B 5 78 -62 82 -58 {name=WL dir=out}
T {WL} 55 -66 0 1 0.12 0.12 {}
L 4 -80 0 -60 0 {}
B 5 -82 -2 -78 2 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82 18 -78 22 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.12 0.12 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.15 0.15 {hcenter=true}
