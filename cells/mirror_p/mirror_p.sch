v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells mirror_p: PMOS current mirror 1:1, dummies left out} -140 220 0 0 0.3 0.3 {}
N -20 60 -20 140 {lab=REF}
N -20 30 -20 60 {lab=REF}
N -20 60 100 60 {lab=REF}
N 100 0 100 60 {lab=REF}
N 20 0 100 0 {lab=REF}
N 100 0 180 0 {lab=REF}
N 220 30 220 140 {lab=OUT}
N -20 -80 -20 -30 {lab=VDD}
N 220 -80 220 -30 {lab=VDD}
N -20 -80 100 -80 {lab=VDD}
N 100 -80 220 -80 {lab=VDD}
N 100 -140 100 -80 {lab=VDD}
N -100 0 -20 0 {lab=VDD}
N 220 0 300 0 {lab=VDD}
C {devices/ipin.sym} -20 140 3 0 {name=p1 lab=REF}
C {devices/opin.sym} 220 140 1 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 100 -140 3 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 1 {name=MR
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MO
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
