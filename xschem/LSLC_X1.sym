v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 -12 -12 -12 12 {}
L 4 -12 -12 12 0 {}
L 4 -12 12 12 0 {}
L 4 -50 0 -30 0 {}
L 4 30 -20 50 -20 {}
L 4 40 20 50 20 {}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 0 40 0 60 {}
A 4 35 20 5 180 360 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=A dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=X dir=out}
B 5 47.5 17.5 52.5 22.5 {name=X_N dir=out}
B 5 7.5 -62.5 12.5 -57.5 {name=VDDH dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VDDL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 40 30 0 0 0.2 0.2 {}
T {@name} 40 -50 0 0 0.2 0.2 {}
T {A} -45 -12 0 0 0.15 0.15 {layer=7}
T {X} 45 -32 0 1 0.15 0.15 {layer=7}
T {X_N} 45 4 0 1 0.15 0.15 {layer=7}
T {VDDL} -14 -58 0 1 0.15 0.15 {layer=7}
T {VDDH} 14 -58 0 0 0.15 0.15 {layer=7}
T {VSS} 4 48 0 0 0.15 0.15 {layer=7}
