v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells cascode_n: NMOS cascode current mirror 1:2, dummies left out} -180 220 0 0 0.3 0.3 {}
N -20 -260 -20 -150 {lab=REF}
N 220 -260 220 -150 {lab=OUT}
N 20 -120 100 -120 {lab=CASC}
N 100 -120 180 -120 {lab=CASC}
N 100 -200 100 -120 {lab=CASC}
N -20 -90 -20 -30 {lab=XR}
N 220 -90 220 -30 {lab=XO}
N 20 0 100 0 {lab=REF}
N 100 0 180 0 {lab=REF}
N 100 -40 100 0 {lab=REF}
N -20 30 -20 80 {lab=VSS}
N 220 30 220 80 {lab=VSS}
N -20 80 100 80 {lab=VSS}
N 100 80 220 80 {lab=VSS}
N 100 80 100 140 {lab=VSS}
N -100 -120 -20 -120 {lab=VSS}
N 220 -120 300 -120 {lab=VSS}
N -100 0 -20 0 {lab=VSS}
N 220 0 300 0 {lab=VSS}
C {devices/ipin.sym} -20 -260 1 0 {name=p1 lab=REF}
C {devices/opin.sym} 220 -260 3 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 100 -200 1 0 {name=p3 lab=CASC}
C {devices/iopin.sym} 100 140 1 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=MR
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MO
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 1 {name=MCR
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=MCO
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l1 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=XO}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
