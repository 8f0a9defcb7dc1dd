v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells matched_p_mp56: matched PMOS devices A and B, 18 fingers each in 2 rows, dummies left out, typed by laven.views from its record} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=G}
C {devices/opin.sym} 240 -80 0 0 {name=p2 lab=DA}
C {devices/opin.sym} 480 -80 0 0 {name=p3 lab=DB}
C {devices/iopin.sym} 720 -80 0 0 {name=p4 lab=SA}
C {devices/iopin.sym} 960 -80 0 0 {name=p5 lab=SB}
C {devices/iopin.sym} 1200 -80 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MA
l=2u
w=162u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 170 20 130 {lab=SA}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=SA}
N -20 200 -60 200 {lab=G}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=G}
N 20 230 20 270 {lab=DA}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=DA}
N 20 200 60 200 {lab=VDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MB
l=2u
w=162u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 170 260 130 {lab=SB}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=SB}
N 220 200 180 200 {lab=G}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=G}
N 260 230 260 270 {lab=DB}
C {devices/lab_pin.sym} 260 270 0 1 {name=l7 sig_type=std_logic lab=DB}
N 260 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
