v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells pair_p_mp12: PMOS differential pair, 62 fingers a device in 4 rows, dummies left out, typed by laven.views from its record} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 240 -80 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 480 -80 0 0 {name=p3 lab=DA}
C {devices/opin.sym} 720 -80 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} 960 -80 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} 1200 -80 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MA
l=1u
w=614.11u
ng=62
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 170 20 130 {lab=TAIL}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=TAIL}
N -20 200 -60 200 {lab=INP}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=INP}
N 20 230 20 270 {lab=DA}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=DA}
N 20 200 60 200 {lab=VDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MB
l=1u
w=614.11u
ng=62
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 170 260 130 {lab=TAIL}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=TAIL}
N 220 200 180 200 {lab=INN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=INN}
N 260 230 260 270 {lab=DB}
C {devices/lab_pin.sym} 260 270 0 1 {name=l7 sig_type=std_logic lab=DB}
N 260 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
