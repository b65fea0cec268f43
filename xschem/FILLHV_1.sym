v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 30 20 -30 20 {}
L 4 -30 20 -30 -20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} 35 5 0 0 0.2 0.2 {}
T {@name} 35 -30 0 0 0.2 0.2 {}
T {VDDH} 4 -38 0 0 0.15 0.15 {layer=7}
T {VSS} 4 28 0 0 0.15 0.15 {layer=7}
