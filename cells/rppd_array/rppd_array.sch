v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells rppd_array: two matched rppd resistors, four segments each in series, dummies left out} -160 420 0 0 0.3 0.3 {}
N 0 -80 0 -30 {lab=RA1}
N 0 30 0 40 {lab=A1}
N 0 40 0 50 {lab=A1}
N 0 110 0 120 {lab=A2}
N 0 120 0 130 {lab=A2}
N 0 190 0 200 {lab=A3}
N 0 200 0 210 {lab=A3}
N 0 270 0 320 {lab=RA2}
N 200 -80 200 -30 {lab=RB1}
N 200 30 200 40 {lab=B1}
N 200 40 200 50 {lab=B1}
N 200 110 200 120 {lab=B2}
N 200 120 200 130 {lab=B2}
N 200 190 200 200 {lab=B3}
N 200 200 200 210 {lab=B3}
N 200 270 200 320 {lab=RB2}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=RA1}
C {devices/iopin.sym} 0 320 1 0 {name=p2 lab=RA2}
C {devices/iopin.sym} 200 -80 3 0 {name=p3 lab=RB1}
C {devices/iopin.sym} 200 320 1 0 {name=p4 lab=RB2}
C {devices/iopin.sym} -160 380 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 0 40 0 1 {name=lA1 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 0 120 0 1 {name=lA2 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 0 200 0 1 {name=lA3 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 200 40 0 0 {name=lB1 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 200 120 0 0 {name=lB2 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 200 200 0 0 {name=lB3 sig_type=std_logic lab=B3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA_1
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RA_2
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RA_3
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RA_4
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB_1
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=RB_2
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=RB_3
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=RB_4
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
