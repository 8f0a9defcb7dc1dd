v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells cmim_array_bare: CA and CB, 8 units of 9.325 um by 9.325 um each, no dummy units} -120 220 0 0 0.3 0.3 {}
N 0 -140 0 -30 {lab=CA_TOP}
N 0 30 0 140 {lab=CA_BOT}
N 300 -140 300 -30 {lab=CB_TOP}
N 300 30 300 140 {lab=CB_BOT}
C {devices/iopin.sym} 0 -140 3 0 {name=p1 lab=CA_TOP}
C {devices/iopin.sym} 0 140 1 0 {name=p2 lab=CA_BOT}
C {devices/iopin.sym} 300 -140 3 0 {name=p3 lab=CB_TOP}
C {devices/iopin.sym} 300 140 1 0 {name=p4 lab=CB_BOT}
C {devices/iopin.sym} -120 180 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA
model=cap_cmim
w=9.325e-6
l=9.325e-6
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB
model=cap_cmim
w=9.325e-6
l=9.325e-6
m=8
spiceprefix=X
}
