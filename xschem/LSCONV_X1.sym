v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -12 -12 -12 12 {}
L 4 -12 -12 12 0 {}
L 4 -12 12 12 0 {}
L 4 -50 0 -30 0 {}
L 4 30 0 50 0 {}
L 4 -10 -50 -10 -30 {}
L 4 10 -50 10 -30 {}
L 4 0 30 0 50 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=A dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=X dir=out}
B 5 7.5 -52.5 12.5 -47.5 {name=VDDH dir=inout}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VDDL dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} 40 10 0 0 0.2 0.2 {}
T {@name} 40 -30 0 0 0.2 0.2 {}
T {A} -45 -12 0 0 0.15 0.15 {layer=7}
T {X} 45 -12 0 1 0.15 0.15 {layer=7}
T {VDDL} -14 -48 0 1 0.15 0.15 {layer=7}
T {VDDH} 14 -48 0 0 0.15 0.15 {layer=7}
T {VSS} 4 38 0 0 0.15 0.15 {layer=7}
