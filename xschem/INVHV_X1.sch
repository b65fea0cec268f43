v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -60 -60 {lab=A}
N -20 60 -60 60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -120 0 -60 0 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 160 0 {lab=Y}
N 20 -90 20 -120 {lab=VDDH}
N 20 -60 100 -60 {lab=VDDH}
N 100 -60 100 -120 {lab=VDDH}
N 20 -120 100 -120 {lab=VDDH}
N 100 -120 160 -120 {lab=VDDH}
N 20 90 20 120 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 100 60 100 120 {lab=VSS}
N 20 120 100 120 {lab=VSS}
N 100 120 160 120 {lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 160 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 160 -120 0 0 {name=p3 lab=VDDH}
C {iopin.sym} 160 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN
l=0.45u
w=0.80u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP
l=0.45u
w=1.60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
