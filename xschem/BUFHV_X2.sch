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
N 20 -30 20 0 {lab=a_n}
N 20 0 20 30 {lab=a_n}
N 20 0 140 0 {lab=a_n}
N 140 0 180 0 {lab=a_n}
N 220 -60 180 -60 {lab=a_n}
N 220 60 180 60 {lab=a_n}
N 180 -60 180 0 {lab=a_n}
N 180 0 180 60 {lab=a_n}
N 260 -30 260 0 {lab=X}
N 260 0 260 30 {lab=X}
N 260 0 400 0 {lab=X}
N 20 -90 20 -120 {lab=VDDH}
N 20 -60 100 -60 {lab=VDDH}
N 100 -60 100 -120 {lab=VDDH}
N 260 -90 260 -120 {lab=VDDH}
N 260 -60 340 -60 {lab=VDDH}
N 340 -60 340 -120 {lab=VDDH}
N 20 -120 100 -120 {lab=VDDH}
N 100 -120 260 -120 {lab=VDDH}
N 260 -120 340 -120 {lab=VDDH}
N 340 -120 400 -120 {lab=VDDH}
N 20 90 20 120 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 100 60 100 120 {lab=VSS}
N 260 90 260 120 {lab=VSS}
N 260 60 340 60 {lab=VSS}
N 340 60 340 120 {lab=VSS}
N 20 120 100 120 {lab=VSS}
N 100 120 260 120 {lab=VSS}
N 260 120 340 120 {lab=VSS}
N 340 120 400 120 {lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 400 0 0 0 {name=p2 lab=X}
C {iopin.sym} 400 -120 0 0 {name=p3 lab=VDDH}
C {iopin.sym} 400 120 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=a_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=0.80u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.45u
w=1.60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MN2
l=0.45u
w=1.60u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -60 0 0 {name=MP2
l=0.45u
w=3.20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
