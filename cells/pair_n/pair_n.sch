v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells pair_n: NMOS differential pair, dummies left out} -80 260 0 0 0.3 0.3 {}
N -80 0 -20 0 {lab=INP}
N 420 0 480 0 {lab=INN}
N 20 -140 20 -30 {lab=DA}
N 380 -140 380 -30 {lab=DB}
N 20 30 20 80 {lab=TAIL}
N 380 30 380 80 {lab=TAIL}
N 20 80 200 80 {lab=TAIL}
N 200 80 380 80 {lab=TAIL}
N 200 80 200 140 {lab=TAIL}
N 20 0 100 0 {lab=VSS}
N 300 0 380 0 {lab=VSS}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 480 0 0 1 {name=p2 lab=INN}
C {devices/opin.sym} 20 -140 3 0 {name=p3 lab=DA}
C {devices/opin.sym} 380 -140 3 0 {name=p4 lab=DB}
C {devices/iopin.sym} 200 140 1 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -80 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 1 {name=MB
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
