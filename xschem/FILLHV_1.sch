v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filler, no devices} -60 -20 0 0 0.3 0.3 {}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -60 40 0 0 {name=p2 lab=VSS}
