v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -60 0 0 {name=p1 lab=IN}
C {opin.sym} -240 -20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 20 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.24u
w=2.58u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2
l=0.24u
w=2.58u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=p8 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=p9 lab=IN}
C {lab_pin.sym} 260 30 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=p11 lab=VSS}
