v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_cells cmim_cmn: one cap_cmim capacitor, one MIM of 50.475 um by 50.475 um, 3.830 pF drawn; typed by laven.views} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 240 -80 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} 480 -80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C_1
model=cap_cmim
w=50.475e-6
l=50.475e-6
m=1
spiceprefix=X
}
N 0 170 0 130 {lab=TOP}
C {devices/lab_pin.sym} 0 130 0 1 {name=l1 sig_type=std_logic lab=TOP}
N 0 230 0 270 {lab=BOT}
C {devices/lab_pin.sym} 0 270 0 1 {name=l2 sig_type=std_logic lab=BOT}
