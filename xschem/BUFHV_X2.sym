v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} 30 20 0 0 0.2 0.2 {}
T {@name} 30 -30 0 0 0.2 0.2 {}
T {A} -35 -12 0 0 0.15 0.15 {layer=7}
T {X} 35 -12 0 1 0.15 0.15 {layer=7}
T {VDDH} 4 -38 0 0 0.15 0.15 {layer=7}
T {VSS} 4 28 0 0 0.15 0.15 {layer=7}
