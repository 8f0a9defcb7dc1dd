v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode_n: NMOS cascode mirror of unit fingers, typed by laven.views} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} 240 -80 0 0 {name=p2 lab=CASC}
C {devices/opin.sym} 480 -80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 720 -80 0 0 {name=p4 lab=XR}
C {devices/iopin.sym} 960 -80 0 0 {name=p5 lab=XO}
C {devices/iopin.sym} 1200 -80 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MREF
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 130 {lab=XR}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=XR}
N -20 200 -60 200 {lab=REF}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=REF}
N 20 230 20 270 {lab=VSS}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 200 60 200 {lab=VSS}
C {devices/lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MOUT
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 170 260 130 {lab=XO}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=XO}
N 220 200 180 200 {lab=REF}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=REF}
N 260 230 260 270 {lab=VSS}
C {devices/lab_pin.sym} 260 270 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 260 200 300 200 {lab=VSS}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MCREF
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 170 500 130 {lab=REF}
C {devices/lab_pin.sym} 500 130 0 1 {name=l9 sig_type=std_logic lab=REF}
N 460 200 420 200 {lab=CASC}
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=CASC}
N 500 230 500 270 {lab=XR}
C {devices/lab_pin.sym} 500 270 0 1 {name=l11 sig_type=std_logic lab=XR}
N 500 200 540 200 {lab=VSS}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MCOUT
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 170 740 130 {lab=OUT}
C {devices/lab_pin.sym} 740 130 0 1 {name=l13 sig_type=std_logic lab=OUT}
N 700 200 660 200 {lab=CASC}
C {devices/lab_pin.sym} 660 200 0 0 {name=l14 sig_type=std_logic lab=CASC}
N 740 230 740 270 {lab=XO}
C {devices/lab_pin.sym} 740 270 0 1 {name=l15 sig_type=std_logic lab=XO}
N 740 200 780 200 {lab=VSS}
C {devices/lab_pin.sym} 780 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
