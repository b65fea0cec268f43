v {xschem version=3.4.7 file_version=1.2}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MN2
l=0.45u
w=3.20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -120 0 0 {name=MP1
l=0.50u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MN1
l=0.45u
w=3.20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MP2
l=0.50u
w=0.40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -120 0 0 {name=MP3
l=0.45u
w=wide
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
