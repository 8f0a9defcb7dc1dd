v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells rppd_rs: one rppd resistor, 21 segments of 0.5 um by 18.725 um in series, 204.99 kOhm drawn; dummies left out; typed by laven.views} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=R1}
C {devices/iopin.sym} 240 -80 0 0 {name=p2 lab=R2}
C {devices/iopin.sym} 480 -80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_1
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 170 0 130 {lab=R1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l1 sig_type=std_logic lab=R1}
N 0 230 0 270 {lab=N1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l2 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R_2
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 170 240 130 {lab=N1}
C {devices/lab_pin.sym} 240 130 0 1 {name=l3 sig_type=std_logic lab=N1}
N 240 230 240 270 {lab=N2}
C {devices/lab_pin.sym} 240 270 0 1 {name=l4 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R_3
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 170 480 130 {lab=N2}
C {devices/lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=N2}
N 480 230 480 270 {lab=N3}
C {devices/lab_pin.sym} 480 270 0 1 {name=l6 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R_4
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 170 720 130 {lab=N3}
C {devices/lab_pin.sym} 720 130 0 1 {name=l7 sig_type=std_logic lab=N3}
N 720 230 720 270 {lab=N4}
C {devices/lab_pin.sym} 720 270 0 1 {name=l8 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R_5
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 960 170 960 130 {lab=N4}
C {devices/lab_pin.sym} 960 130 0 1 {name=l9 sig_type=std_logic lab=N4}
N 960 230 960 270 {lab=N5}
C {devices/lab_pin.sym} 960 270 0 1 {name=l10 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R_6
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1200 170 1200 130 {lab=N5}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l11 sig_type=std_logic lab=N5}
N 1200 230 1200 270 {lab=N6}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l12 sig_type=std_logic lab=N6}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R_7
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1440 170 1440 130 {lab=N6}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l13 sig_type=std_logic lab=N6}
N 1440 230 1440 270 {lab=N7}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l14 sig_type=std_logic lab=N7}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R_8
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1680 170 1680 130 {lab=N7}
C {devices/lab_pin.sym} 1680 130 0 1 {name=l15 sig_type=std_logic lab=N7}
N 1680 230 1680 270 {lab=N8}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l16 sig_type=std_logic lab=N8}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R_9
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 370 0 330 {lab=N8}
C {devices/lab_pin.sym} 0 330 0 1 {name=l17 sig_type=std_logic lab=N8}
N 0 430 0 470 {lab=N9}
C {devices/lab_pin.sym} 0 470 0 1 {name=l18 sig_type=std_logic lab=N9}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R_10
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 370 240 330 {lab=N9}
C {devices/lab_pin.sym} 240 330 0 1 {name=l19 sig_type=std_logic lab=N9}
N 240 430 240 470 {lab=N10}
C {devices/lab_pin.sym} 240 470 0 1 {name=l20 sig_type=std_logic lab=N10}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R_11
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 370 480 330 {lab=N10}
C {devices/lab_pin.sym} 480 330 0 1 {name=l21 sig_type=std_logic lab=N10}
N 480 430 480 470 {lab=N11}
C {devices/lab_pin.sym} 480 470 0 1 {name=l22 sig_type=std_logic lab=N11}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R_12
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 370 720 330 {lab=N11}
C {devices/lab_pin.sym} 720 330 0 1 {name=l23 sig_type=std_logic lab=N11}
N 720 430 720 470 {lab=N12}
C {devices/lab_pin.sym} 720 470 0 1 {name=l24 sig_type=std_logic lab=N12}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R_13
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 960 370 960 330 {lab=N12}
C {devices/lab_pin.sym} 960 330 0 1 {name=l25 sig_type=std_logic lab=N12}
N 960 430 960 470 {lab=N13}
C {devices/lab_pin.sym} 960 470 0 1 {name=l26 sig_type=std_logic lab=N13}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R_14
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1200 370 1200 330 {lab=N13}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l27 sig_type=std_logic lab=N13}
N 1200 430 1200 470 {lab=N14}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l28 sig_type=std_logic lab=N14}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=R_15
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1440 370 1440 330 {lab=N14}
C {devices/lab_pin.sym} 1440 330 0 1 {name=l29 sig_type=std_logic lab=N14}
N 1440 430 1440 470 {lab=N15}
C {devices/lab_pin.sym} 1440 470 0 1 {name=l30 sig_type=std_logic lab=N15}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R_16
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1680 370 1680 330 {lab=N15}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l31 sig_type=std_logic lab=N15}
N 1680 430 1680 470 {lab=N16}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l32 sig_type=std_logic lab=N16}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R_17
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 570 0 530 {lab=N16}
C {devices/lab_pin.sym} 0 530 0 1 {name=l33 sig_type=std_logic lab=N16}
N 0 630 0 670 {lab=N17}
C {devices/lab_pin.sym} 0 670 0 1 {name=l34 sig_type=std_logic lab=N17}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=R_18
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 240 570 240 530 {lab=N17}
C {devices/lab_pin.sym} 240 530 0 1 {name=l35 sig_type=std_logic lab=N17}
N 240 630 240 670 {lab=N18}
C {devices/lab_pin.sym} 240 670 0 1 {name=l36 sig_type=std_logic lab=N18}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=R_19
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 570 480 530 {lab=N18}
C {devices/lab_pin.sym} 480 530 0 1 {name=l37 sig_type=std_logic lab=N18}
N 480 630 480 670 {lab=N19}
C {devices/lab_pin.sym} 480 670 0 1 {name=l38 sig_type=std_logic lab=N19}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=R_20
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 570 720 530 {lab=N19}
C {devices/lab_pin.sym} 720 530 0 1 {name=l39 sig_type=std_logic lab=N19}
N 720 630 720 670 {lab=N20}
C {devices/lab_pin.sym} 720 670 0 1 {name=l40 sig_type=std_logic lab=N20}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R_21
w=0.5e-6
l=18.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 960 570 960 530 {lab=N20}
C {devices/lab_pin.sym} 960 530 0 1 {name=l41 sig_type=std_logic lab=N20}
N 960 630 960 670 {lab=R2}
C {devices/lab_pin.sym} 960 670 0 1 {name=l42 sig_type=std_logic lab=R2}
