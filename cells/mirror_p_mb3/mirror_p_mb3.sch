v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_p_mb3: PMOS mirror of unit fingers, typed by laven.views} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=REF}
C {devices/opin.sym} 240 -80 0 0 {name=p2 lab=NBB}
C {devices/opin.sym} 480 -80 0 0 {name=p3 lab=A1}
C {devices/opin.sym} 720 -80 0 0 {name=p4 lab=A2}
C {devices/opin.sym} 960 -80 0 0 {name=p5 lab=NBB2}
C {devices/opin.sym} 1200 -80 0 0 {name=p6 lab=VABN}
C {devices/opin.sym} 1440 -80 0 0 {name=p7 lab=VBNC}
C {devices/iopin.sym} 1680 -80 0 0 {name=p8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MREF
l=3u
w=70.5u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 170 20 130 {lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 200 -60 200 {lab=REF}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=REF}
N 20 230 20 270 {lab=REF}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=REF}
N 20 200 60 200 {lab=VDD}
C {devices/lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MNBB
l=3u
w=70.5u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 170 260 130 {lab=VDD}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 220 200 180 200 {lab=REF}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=REF}
N 260 230 260 270 {lab=NBB}
C {devices/lab_pin.sym} 260 270 0 1 {name=l7 sig_type=std_logic lab=NBB}
N 260 200 300 200 {lab=VDD}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MA1
l=3u
w=352.5u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 170 500 130 {lab=VDD}
C {devices/lab_pin.sym} 500 130 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 460 200 420 200 {lab=REF}
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=REF}
N 500 230 500 270 {lab=A1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l11 sig_type=std_logic lab=A1}
N 500 200 540 200 {lab=VDD}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MA2
l=3u
w=352.5u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 170 740 130 {lab=VDD}
C {devices/lab_pin.sym} 740 130 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 700 200 660 200 {lab=REF}
C {devices/lab_pin.sym} 660 200 0 0 {name=l14 sig_type=std_logic lab=REF}
N 740 230 740 270 {lab=A2}
C {devices/lab_pin.sym} 740 270 0 1 {name=l15 sig_type=std_logic lab=A2}
N 740 200 780 200 {lab=VDD}
C {devices/lab_pin.sym} 780 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MNBB2
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 170 980 130 {lab=VDD}
C {devices/lab_pin.sym} 980 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 940 200 900 200 {lab=REF}
C {devices/lab_pin.sym} 900 200 0 0 {name=l18 sig_type=std_logic lab=REF}
N 980 230 980 270 {lab=NBB2}
C {devices/lab_pin.sym} 980 270 0 1 {name=l19 sig_type=std_logic lab=NBB2}
N 980 200 1020 200 {lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MVABN
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 170 1220 130 {lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1180 200 1140 200 {lab=REF}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l22 sig_type=std_logic lab=REF}
N 1220 230 1220 270 {lab=VABN}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l23 sig_type=std_logic lab=VABN}
N 1220 200 1260 200 {lab=VDD}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MVBNC
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 170 1460 130 {lab=VDD}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1420 200 1380 200 {lab=REF}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 sig_type=std_logic lab=REF}
N 1460 230 1460 270 {lab=VBNC}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l27 sig_type=std_logic lab=VBNC}
N 1460 200 1500 200 {lab=VDD}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
