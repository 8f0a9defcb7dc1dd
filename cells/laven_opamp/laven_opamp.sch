v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {laven_opamp: rail-to-rail class-AB amplifier, typed by cells/laven_opamp/schematic.py from the sizing table} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 240 -80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 480 -80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 720 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 960 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MA1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 130 {lab=vna}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=vna}
N -20 200 -60 200 {lab=vna}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=vna}
N 20 230 20 270 {lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 200 60 200 {lab=vss}
C {devices/lab_pin.sym} 60 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MA2
l=2u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 170 260 130 {lab=pad}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 sig_type=std_logic lab=pad}
N 220 200 180 200 {lab=vna}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=vna}
N 260 230 260 270 {lab=nas}
C {devices/lab_pin.sym} 260 270 0 1 {name=l7 sig_type=std_logic lab=nas}
N 260 200 300 200 {lab=vss}
C {devices/lab_pin.sym} 300 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MA3
l=2u
w=8.14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 170 500 130 {lab=vdd}
C {devices/lab_pin.sym} 500 130 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 460 200 420 200 {lab=pad}
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=pad}
N 500 230 500 270 {lab=pad}
C {devices/lab_pin.sym} 500 270 0 1 {name=l11 sig_type=std_logic lab=pad}
N 500 200 540 200 {lab=vdd}
C {devices/lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MA4
l=2u
w=8.14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 170 740 130 {lab=vdd}
C {devices/lab_pin.sym} 740 130 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 700 200 660 200 {lab=pad}
C {devices/lab_pin.sym} 660 200 0 0 {name=l14 sig_type=std_logic lab=pad}
N 740 230 740 270 {lab=vna}
C {devices/lab_pin.sym} 740 270 0 1 {name=l15 sig_type=std_logic lab=vna}
N 740 200 780 200 {lab=vdd}
C {devices/lab_pin.sym} 780 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MS1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 170 980 130 {lab=pad}
C {devices/lab_pin.sym} 980 130 0 1 {name=l17 sig_type=std_logic lab=pad}
N 940 200 900 200 {lab=st}
C {devices/lab_pin.sym} 900 200 0 0 {name=l18 sig_type=std_logic lab=st}
N 980 230 980 270 {lab=vss}
C {devices/lab_pin.sym} 980 270 0 1 {name=l19 sig_type=std_logic lab=vss}
N 980 200 1020 200 {lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MS2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 170 1220 130 {lab=st}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l21 sig_type=std_logic lab=st}
N 1180 200 1140 200 {lab=vna}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l22 sig_type=std_logic lab=vna}
N 1220 230 1220 270 {lab=vss}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1220 200 1260 200 {lab=vss}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MS3
l=80u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 170 1460 130 {lab=vdd}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1420 200 1380 200 {lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1460 230 1460 270 {lab=st}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l27 sig_type=std_logic lab=st}
N 1460 200 1500 200 {lab=vdd}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MTP
l=2u
w=40.7u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 170 1700 130 {lab=vdd}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1660 200 1620 200 {lab=pad}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l30 sig_type=std_logic lab=pad}
N 1700 230 1700 270 {lab=tailp}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l31 sig_type=std_logic lab=tailp}
N 1700 200 1740 200 {lab=vdd}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSW
l=1u
w=20.49u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 370 20 330 {lab=tailp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=tailp}
N -20 400 -60 400 {lab=vsw}
C {devices/lab_pin.sym} -60 400 0 0 {name=l34 sig_type=std_logic lab=vsw}
N 20 430 20 470 {lab=nsw}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=nsw}
N 20 400 60 400 {lab=vdd}
C {devices/lab_pin.sym} 60 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MNM1
l=2u
w=7.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 370 260 330 {lab=nsw}
C {devices/lab_pin.sym} 260 330 0 1 {name=l37 sig_type=std_logic lab=nsw}
N 220 400 180 400 {lab=nsw}
C {devices/lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=nsw}
N 260 430 260 470 {lab=vss}
C {devices/lab_pin.sym} 260 470 0 1 {name=l39 sig_type=std_logic lab=vss}
N 260 400 300 400 {lab=vss}
C {devices/lab_pin.sym} 300 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MNM2
l=2u
w=7.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 370 500 330 {lab=tailn}
C {devices/lab_pin.sym} 500 330 0 1 {name=l41 sig_type=std_logic lab=tailn}
N 460 400 420 400 {lab=nsw}
C {devices/lab_pin.sym} 420 400 0 0 {name=l42 sig_type=std_logic lab=nsw}
N 500 430 500 470 {lab=vss}
C {devices/lab_pin.sym} 500 470 0 1 {name=l43 sig_type=std_logic lab=vss}
N 500 400 540 400 {lab=vss}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNM3
l=2u
w=7.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 370 740 330 {lab=px}
C {devices/lab_pin.sym} 740 330 0 1 {name=l45 sig_type=std_logic lab=px}
N 700 400 660 400 {lab=nsw}
C {devices/lab_pin.sym} 660 400 0 0 {name=l46 sig_type=std_logic lab=nsw}
N 740 430 740 470 {lab=vss}
C {devices/lab_pin.sym} 740 470 0 1 {name=l47 sig_type=std_logic lab=vss}
N 740 400 780 400 {lab=vss}
C {devices/lab_pin.sym} 780 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MPX
l=2u
w=16.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 370 980 330 {lab=vdd}
C {devices/lab_pin.sym} 980 330 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 940 400 900 400 {lab=px}
C {devices/lab_pin.sym} 900 400 0 0 {name=l50 sig_type=std_logic lab=px}
N 980 430 980 470 {lab=px}
C {devices/lab_pin.sym} 980 470 0 1 {name=l51 sig_type=std_logic lab=px}
N 980 400 1020 400 {lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPX1
l=2u
w=8.1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 370 1220 330 {lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1180 400 1140 400 {lab=px}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l54 sig_type=std_logic lab=px}
N 1220 430 1220 470 {lab=a1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l55 sig_type=std_logic lab=a1}
N 1220 400 1260 400 {lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MPX2
l=2u
w=8.1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 370 1460 330 {lab=vdd}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1420 400 1380 400 {lab=px}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l58 sig_type=std_logic lab=px}
N 1460 430 1460 470 {lab=a2}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l59 sig_type=std_logic lab=a2}
N 1460 400 1500 400 {lab=vdd}
C {devices/lab_pin.sym} 1500 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MVS1
l=1u
w=10.05u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 370 1700 330 {lab=vdd}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1660 400 1620 400 {lab=vs1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l62 sig_type=std_logic lab=vs1}
N 1700 430 1700 470 {lab=vs1}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l63 sig_type=std_logic lab=vs1}
N 1700 400 1740 400 {lab=vdd}
C {devices/lab_pin.sym} 1740 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MVS3
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 570 20 530 {lab=vsw}
C {devices/lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=vsw}
N -20 600 -60 600 {lab=vna}
C {devices/lab_pin.sym} -60 600 0 0 {name=l66 sig_type=std_logic lab=vna}
N 20 630 20 670 {lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 sig_type=std_logic lab=vss}
N 20 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MN1
l=0.6u
w=80.95u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 570 260 530 {lab=a2}
C {devices/lab_pin.sym} 260 530 0 1 {name=l69 sig_type=std_logic lab=a2}
N 220 600 180 600 {lab=inp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 sig_type=std_logic lab=inp}
N 260 630 260 670 {lab=tailn}
C {devices/lab_pin.sym} 260 670 0 1 {name=l71 sig_type=std_logic lab=tailn}
N 260 600 300 600 {lab=vss}
C {devices/lab_pin.sym} 300 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MN2
l=0.6u
w=80.95u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 570 500 530 {lab=a1}
C {devices/lab_pin.sym} 500 530 0 1 {name=l73 sig_type=std_logic lab=a1}
N 460 600 420 600 {lab=inn}
C {devices/lab_pin.sym} 420 600 0 0 {name=l74 sig_type=std_logic lab=inn}
N 500 630 500 670 {lab=tailn}
C {devices/lab_pin.sym} 500 670 0 1 {name=l75 sig_type=std_logic lab=tailn}
N 500 600 540 600 {lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MP1
l=1u
w=614.11u
ng=62
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 570 740 530 {lab=tailp}
C {devices/lab_pin.sym} 740 530 0 1 {name=l77 sig_type=std_logic lab=tailp}
N 700 600 660 600 {lab=inp}
C {devices/lab_pin.sym} 660 600 0 0 {name=l78 sig_type=std_logic lab=inp}
N 740 630 740 670 {lab=b2}
C {devices/lab_pin.sym} 740 670 0 1 {name=l79 sig_type=std_logic lab=b2}
N 740 600 780 600 {lab=vdd}
C {devices/lab_pin.sym} 780 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MP2
l=1u
w=614.11u
ng=62
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 570 980 530 {lab=tailp}
C {devices/lab_pin.sym} 980 530 0 1 {name=l81 sig_type=std_logic lab=tailp}
N 940 600 900 600 {lab=inn}
C {devices/lab_pin.sym} 900 600 0 0 {name=l82 sig_type=std_logic lab=inn}
N 980 630 980 670 {lab=b1}
C {devices/lab_pin.sym} 980 670 0 1 {name=l83 sig_type=std_logic lab=b1}
N 980 600 1020 600 {lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MB1
l=2u
w=20.19u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 570 1220 530 {lab=nbb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l85 sig_type=std_logic lab=nbb}
N 1180 600 1140 600 {lab=nba}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l86 sig_type=std_logic lab=nba}
N 1220 630 1220 670 {lab=vss}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l87 sig_type=std_logic lab=vss}
N 1220 600 1260 600 {lab=vss}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MB2
l=2u
w=8.035u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 570 1460 530 {lab=pbd}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l89 sig_type=std_logic lab=pbd}
N 1420 600 1380 600 {lab=nbb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l90 sig_type=std_logic lab=nbb}
N 1460 630 1460 670 {lab=nba}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l91 sig_type=std_logic lab=nba}
N 1460 600 1500 600 {lab=vss}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MB3
l=3u
w=70.5u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 570 1700 530 {lab=vdd}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 1660 600 1620 600 {lab=pbd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l94 sig_type=std_logic lab=pbd}
N 1700 630 1700 670 {lab=pbd}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l95 sig_type=std_logic lab=pbd}
N 1700 600 1740 600 {lab=vdd}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MB4
l=3u
w=70.5u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 770 20 730 {lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l97 sig_type=std_logic lab=vdd}
N -20 800 -60 800 {lab=pbd}
C {devices/lab_pin.sym} -60 800 0 0 {name=l98 sig_type=std_logic lab=pbd}
N 20 830 20 870 {lab=nbb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l99 sig_type=std_logic lab=nbb}
N 20 800 60 800 {lab=vdd}
C {devices/lab_pin.sym} 60 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=MBK
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 770 260 730 {lab=vdd}
C {devices/lab_pin.sym} 260 730 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 220 800 180 800 {lab=pad}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 sig_type=std_logic lab=pad}
N 260 830 260 870 {lab=nbb}
C {devices/lab_pin.sym} 260 870 0 1 {name=l103 sig_type=std_logic lab=nbb}
N 260 800 300 800 {lab=vdd}
C {devices/lab_pin.sym} 300 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=MP3
l=3u
w=352.5u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 770 500 730 {lab=vdd}
C {devices/lab_pin.sym} 500 730 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 460 800 420 800 {lab=pbd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l106 sig_type=std_logic lab=pbd}
N 500 830 500 870 {lab=a1}
C {devices/lab_pin.sym} 500 870 0 1 {name=l107 sig_type=std_logic lab=a1}
N 500 800 540 800 {lab=vdd}
C {devices/lab_pin.sym} 540 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MP4
l=3u
w=352.5u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 770 740 730 {lab=vdd}
C {devices/lab_pin.sym} 740 730 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 700 800 660 800 {lab=pbd}
C {devices/lab_pin.sym} 660 800 0 0 {name=l110 sig_type=std_logic lab=pbd}
N 740 830 740 870 {lab=a2}
C {devices/lab_pin.sym} 740 870 0 1 {name=l111 sig_type=std_logic lab=a2}
N 740 800 780 800 {lab=vdd}
C {devices/lab_pin.sym} 780 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MP5
l=2u
w=162u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 770 980 730 {lab=a1}
C {devices/lab_pin.sym} 980 730 0 1 {name=l113 sig_type=std_logic lab=a1}
N 940 800 900 800 {lab=vbpc}
C {devices/lab_pin.sym} 900 800 0 0 {name=l114 sig_type=std_logic lab=vbpc}
N 980 830 980 870 {lab=lt}
C {devices/lab_pin.sym} 980 870 0 1 {name=l115 sig_type=std_logic lab=lt}
N 980 800 1020 800 {lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP6
l=2u
w=162u
ng=18
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 770 1220 730 {lab=a2}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l117 sig_type=std_logic lab=a2}
N 1180 800 1140 800 {lab=vbpc}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l118 sig_type=std_logic lab=vbpc}
N 1220 830 1220 870 {lab=gp}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l119 sig_type=std_logic lab=gp}
N 1220 800 1260 800 {lab=vdd}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MN5
l=2u
w=40.35u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 770 1460 730 {lab=lb}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l121 sig_type=std_logic lab=lb}
N 1420 800 1380 800 {lab=vbnc}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l122 sig_type=std_logic lab=vbnc}
N 1460 830 1460 870 {lab=b1}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l123 sig_type=std_logic lab=b1}
N 1460 800 1500 800 {lab=vss}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MN6
l=2u
w=40.35u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 770 1700 730 {lab=gn}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l125 sig_type=std_logic lab=gn}
N 1660 800 1620 800 {lab=vbnc}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l126 sig_type=std_logic lab=vbnc}
N 1700 830 1700 870 {lab=b2}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l127 sig_type=std_logic lab=b2}
N 1700 800 1740 800 {lab=vss}
C {devices/lab_pin.sym} 1740 800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN3
l=3u
w=116.4u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 970 20 930 {lab=b1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l129 sig_type=std_logic lab=b1}
N -20 1000 -60 1000 {lab=lb}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l130 sig_type=std_logic lab=lb}
N 20 1030 20 1070 {lab=vss}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=vss}
N 20 1000 60 1000 {lab=vss}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=MN4
l=3u
w=116.4u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 970 260 930 {lab=b2}
C {devices/lab_pin.sym} 260 930 0 1 {name=l133 sig_type=std_logic lab=b2}
N 220 1000 180 1000 {lab=lb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l134 sig_type=std_logic lab=lb}
N 260 1030 260 1070 {lab=vss}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l135 sig_type=std_logic lab=vss}
N 260 1000 300 1000 {lab=vss}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=MABP
l=1u
w=7.92u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 970 500 930 {lab=gp}
C {devices/lab_pin.sym} 500 930 0 1 {name=l137 sig_type=std_logic lab=gp}
N 460 1000 420 1000 {lab=vabp}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l138 sig_type=std_logic lab=vabp}
N 500 1030 500 1070 {lab=gn}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l139 sig_type=std_logic lab=gn}
N 500 1000 540 1000 {lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MABN
l=1u
w=3.98u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 970 740 930 {lab=gp}
C {devices/lab_pin.sym} 740 930 0 1 {name=l141 sig_type=std_logic lab=gp}
N 700 1000 660 1000 {lab=vabn}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l142 sig_type=std_logic lab=vabn}
N 740 1030 740 1070 {lab=gn}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l143 sig_type=std_logic lab=gn}
N 740 1000 780 1000 {lab=vss}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MFP
l=1u
w=7.92u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 970 980 930 {lab=lt}
C {devices/lab_pin.sym} 980 930 0 1 {name=l145 sig_type=std_logic lab=lt}
N 940 1000 900 1000 {lab=vabp}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l146 sig_type=std_logic lab=vabp}
N 980 1030 980 1070 {lab=lb}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l147 sig_type=std_logic lab=lb}
N 980 1000 1020 1000 {lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MFN
l=1u
w=3.98u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 970 1220 930 {lab=lt}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l149 sig_type=std_logic lab=lt}
N 1180 1000 1140 1000 {lab=vabn}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l150 sig_type=std_logic lab=vabn}
N 1220 1030 1220 1070 {lab=lb}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l151 sig_type=std_logic lab=lb}
N 1220 1000 1260 1000 {lab=vss}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1000 0 0 {name=MOP
l=0.5u
w=462.245u
ng=47
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 970 1460 930 {lab=vdd}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 1420 1000 1380 1000 {lab=gp}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l154 sig_type=std_logic lab=gp}
N 1460 1030 1460 1070 {lab=out}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l155 sig_type=std_logic lab=out}
N 1460 1000 1500 1000 {lab=vdd}
C {devices/lab_pin.sym} 1500 1000 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MON
l=0.6u
w=171.36u
ng=18
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 970 1700 930 {lab=out}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l157 sig_type=std_logic lab=out}
N 1660 1000 1620 1000 {lab=gn}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l158 sig_type=std_logic lab=gn}
N 1700 1030 1700 1070 {lab=vss}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l159 sig_type=std_logic lab=vss}
N 1700 1000 1740 1000 {lab=vss}
C {devices/lab_pin.sym} 1740 1000 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MBN
l=2u
w=3.95u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1170 20 1130 {lab=nbb2}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l161 sig_type=std_logic lab=nbb2}
N -20 1200 -60 1200 {lab=nbb2}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l162 sig_type=std_logic lab=nbb2}
N 20 1230 20 1270 {lab=vss}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l163 sig_type=std_logic lab=vss}
N 20 1200 60 1200 {lab=vss}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=MBNS
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 1170 260 1130 {lab=vdd}
C {devices/lab_pin.sym} 260 1130 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 220 1200 180 1200 {lab=pbd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l166 sig_type=std_logic lab=pbd}
N 260 1230 260 1270 {lab=nbb2}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l167 sig_type=std_logic lab=nbb2}
N 260 1200 300 1200 {lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1200 0 0 {name=MQP1
l=0.5u
w=8.555u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 1170 500 1130 {lab=vdd}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 460 1200 420 1200 {lab=q1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l170 sig_type=std_logic lab=q1}
N 500 1230 500 1270 {lab=q1}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l171 sig_type=std_logic lab=q1}
N 500 1200 540 1200 {lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=MQP2
l=1u
w=1.29u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 1170 740 1130 {lab=q1}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l173 sig_type=std_logic lab=q1}
N 700 1200 660 1200 {lab=vabp}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l174 sig_type=std_logic lab=vabp}
N 740 1230 740 1270 {lab=vabp}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l175 sig_type=std_logic lab=vabp}
N 740 1200 780 1200 {lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MQPS
l=2u
w=3.95u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 1170 980 1130 {lab=vabp}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l177 sig_type=std_logic lab=vabp}
N 940 1200 900 1200 {lab=nbb2}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l178 sig_type=std_logic lab=nbb2}
N 980 1230 980 1270 {lab=vss}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l179 sig_type=std_logic lab=vss}
N 980 1200 1020 1200 {lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MQN1
l=0.6u
w=3.515u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 1170 1220 1130 {lab=q2}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l181 sig_type=std_logic lab=q2}
N 1180 1200 1140 1200 {lab=q2}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l182 sig_type=std_logic lab=q2}
N 1220 1230 1220 1270 {lab=vss}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l183 sig_type=std_logic lab=vss}
N 1220 1200 1260 1200 {lab=vss}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=MQN2
l=1u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 1170 1460 1130 {lab=vabn}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l185 sig_type=std_logic lab=vabn}
N 1420 1200 1380 1200 {lab=vabn}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l186 sig_type=std_logic lab=vabn}
N 1460 1230 1460 1270 {lab=q2}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l187 sig_type=std_logic lab=q2}
N 1460 1200 1500 1200 {lab=vss}
C {devices/lab_pin.sym} 1500 1200 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MQNS
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 1170 1700 1130 {lab=vdd}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l189 sig_type=std_logic lab=vdd}
N 1660 1200 1620 1200 {lab=pbd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l190 sig_type=std_logic lab=pbd}
N 1700 1230 1700 1270 {lab=vabn}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l191 sig_type=std_logic lab=vabn}
N 1700 1200 1740 1200 {lab=vdd}
C {devices/lab_pin.sym} 1740 1200 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MCP
l=2u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1370 20 1330 {lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l193 sig_type=std_logic lab=vdd}
N -20 1400 -60 1400 {lab=vbpc}
C {devices/lab_pin.sym} -60 1400 0 0 {name=l194 sig_type=std_logic lab=vbpc}
N 20 1430 20 1470 {lab=vbpc}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l195 sig_type=std_logic lab=vbpc}
N 20 1400 60 1400 {lab=vdd}
C {devices/lab_pin.sym} 60 1400 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1400 0 0 {name=MCPS
l=2u
w=3.95u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 1370 260 1330 {lab=vbpc}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l197 sig_type=std_logic lab=vbpc}
N 220 1400 180 1400 {lab=nbb2}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l198 sig_type=std_logic lab=nbb2}
N 260 1430 260 1470 {lab=vss}
C {devices/lab_pin.sym} 260 1470 0 1 {name=l199 sig_type=std_logic lab=vss}
N 260 1400 300 1400 {lab=vss}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MCN
l=4u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1370 500 1330 {lab=vbnc}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l201 sig_type=std_logic lab=vbnc}
N 460 1400 420 1400 {lab=vbnc}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l202 sig_type=std_logic lab=vbnc}
N 500 1430 500 1470 {lab=vss}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l203 sig_type=std_logic lab=vss}
N 500 1400 540 1400 {lab=vss}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=MCNS
l=3u
w=28.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 1370 740 1330 {lab=vdd}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l205 sig_type=std_logic lab=vdd}
N 700 1400 660 1400 {lab=pbd}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l206 sig_type=std_logic lab=pbd}
N 740 1430 740 1470 {lab=vbnc}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l207 sig_type=std_logic lab=vbnc}
N 740 1400 780 1400 {lab=vdd}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 960 1400 0 0 {name=RA_1
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 1370 960 1330 {lab=nas}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l209 sig_type=std_logic lab=nas}
N 960 1430 960 1470 {lab=ra_1}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l210 sig_type=std_logic lab=ra_1}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RA_2
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 1370 1200 1330 {lab=ra_1}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l211 sig_type=std_logic lab=ra_1}
N 1200 1430 1200 1470 {lab=ra_2}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l212 sig_type=std_logic lab=ra_2}
C {sg13g2_pr/rppd.sym} 1440 1400 0 0 {name=RA_3
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 1370 1440 1330 {lab=ra_2}
C {devices/lab_pin.sym} 1440 1330 0 1 {name=l213 sig_type=std_logic lab=ra_2}
N 1440 1430 1440 1470 {lab=ra_3}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l214 sig_type=std_logic lab=ra_3}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=RA_4
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 1370 1680 1330 {lab=ra_3}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l215 sig_type=std_logic lab=ra_3}
N 1680 1430 1680 1470 {lab=ra_4}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l216 sig_type=std_logic lab=ra_4}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RA_5
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 1570 0 1530 {lab=ra_4}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l217 sig_type=std_logic lab=ra_4}
N 0 1630 0 1670 {lab=ra_5}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l218 sig_type=std_logic lab=ra_5}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=RA_6
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 1570 240 1530 {lab=ra_5}
C {devices/lab_pin.sym} 240 1530 0 1 {name=l219 sig_type=std_logic lab=ra_5}
N 240 1630 240 1670 {lab=ra_6}
C {devices/lab_pin.sym} 240 1670 0 1 {name=l220 sig_type=std_logic lab=ra_6}
C {sg13g2_pr/rppd.sym} 480 1600 0 0 {name=RA_7
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 1570 480 1530 {lab=ra_6}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l221 sig_type=std_logic lab=ra_6}
N 480 1630 480 1670 {lab=ra_7}
C {devices/lab_pin.sym} 480 1670 0 1 {name=l222 sig_type=std_logic lab=ra_7}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=RA_8
w=0.5e-6
l=6.54e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 1570 720 1530 {lab=ra_7}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l223 sig_type=std_logic lab=ra_7}
N 720 1630 720 1670 {lab=vss}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 1600 0 0 {name=RS_1
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 1570 960 1530 {lab=vs1}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l225 sig_type=std_logic lab=vs1}
N 960 1630 960 1670 {lab=rs_1}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l226 sig_type=std_logic lab=rs_1}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RS_2
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 1570 1200 1530 {lab=rs_1}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l227 sig_type=std_logic lab=rs_1}
N 1200 1630 1200 1670 {lab=rs_2}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l228 sig_type=std_logic lab=rs_2}
C {sg13g2_pr/rppd.sym} 1440 1600 0 0 {name=RS_3
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 1570 1440 1530 {lab=rs_2}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l229 sig_type=std_logic lab=rs_2}
N 1440 1630 1440 1670 {lab=rs_3}
C {devices/lab_pin.sym} 1440 1670 0 1 {name=l230 sig_type=std_logic lab=rs_3}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=RS_4
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 1570 1680 1530 {lab=rs_3}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l231 sig_type=std_logic lab=rs_3}
N 1680 1630 1680 1670 {lab=rs_4}
C {devices/lab_pin.sym} 1680 1670 0 1 {name=l232 sig_type=std_logic lab=rs_4}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RS_5
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 1770 0 1730 {lab=rs_4}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l233 sig_type=std_logic lab=rs_4}
N 0 1830 0 1870 {lab=rs_5}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l234 sig_type=std_logic lab=rs_5}
C {sg13g2_pr/rppd.sym} 240 1800 0 0 {name=RS_6
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 1770 240 1730 {lab=rs_5}
C {devices/lab_pin.sym} 240 1730 0 1 {name=l235 sig_type=std_logic lab=rs_5}
N 240 1830 240 1870 {lab=rs_6}
C {devices/lab_pin.sym} 240 1870 0 1 {name=l236 sig_type=std_logic lab=rs_6}
C {sg13g2_pr/rppd.sym} 480 1800 0 0 {name=RS_7
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 1770 480 1730 {lab=rs_6}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l237 sig_type=std_logic lab=rs_6}
N 480 1830 480 1870 {lab=rs_7}
C {devices/lab_pin.sym} 480 1870 0 1 {name=l238 sig_type=std_logic lab=rs_7}
C {sg13g2_pr/rppd.sym} 720 1800 0 0 {name=RS_8
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 1770 720 1730 {lab=rs_7}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l239 sig_type=std_logic lab=rs_7}
N 720 1830 720 1870 {lab=rs_8}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l240 sig_type=std_logic lab=rs_8}
C {sg13g2_pr/rppd.sym} 960 1800 0 0 {name=RS_9
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 1770 960 1730 {lab=rs_8}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l241 sig_type=std_logic lab=rs_8}
N 960 1830 960 1870 {lab=rs_9}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l242 sig_type=std_logic lab=rs_9}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RS_10
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 1770 1200 1730 {lab=rs_9}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l243 sig_type=std_logic lab=rs_9}
N 1200 1830 1200 1870 {lab=rs_10}
C {devices/lab_pin.sym} 1200 1870 0 1 {name=l244 sig_type=std_logic lab=rs_10}
C {sg13g2_pr/rppd.sym} 1440 1800 0 0 {name=RS_11
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 1770 1440 1730 {lab=rs_10}
C {devices/lab_pin.sym} 1440 1730 0 1 {name=l245 sig_type=std_logic lab=rs_10}
N 1440 1830 1440 1870 {lab=rs_11}
C {devices/lab_pin.sym} 1440 1870 0 1 {name=l246 sig_type=std_logic lab=rs_11}
C {sg13g2_pr/rppd.sym} 1680 1800 0 0 {name=RS_12
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 1770 1680 1730 {lab=rs_11}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l247 sig_type=std_logic lab=rs_11}
N 1680 1830 1680 1870 {lab=rs_12}
C {devices/lab_pin.sym} 1680 1870 0 1 {name=l248 sig_type=std_logic lab=rs_12}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RS_13
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 1970 0 1930 {lab=rs_12}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l249 sig_type=std_logic lab=rs_12}
N 0 2030 0 2070 {lab=rs_13}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l250 sig_type=std_logic lab=rs_13}
C {sg13g2_pr/rppd.sym} 240 2000 0 0 {name=RS_14
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 1970 240 1930 {lab=rs_13}
C {devices/lab_pin.sym} 240 1930 0 1 {name=l251 sig_type=std_logic lab=rs_13}
N 240 2030 240 2070 {lab=rs_14}
C {devices/lab_pin.sym} 240 2070 0 1 {name=l252 sig_type=std_logic lab=rs_14}
C {sg13g2_pr/rppd.sym} 480 2000 0 0 {name=RS_15
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 1970 480 1930 {lab=rs_14}
C {devices/lab_pin.sym} 480 1930 0 1 {name=l253 sig_type=std_logic lab=rs_14}
N 480 2030 480 2070 {lab=rs_15}
C {devices/lab_pin.sym} 480 2070 0 1 {name=l254 sig_type=std_logic lab=rs_15}
C {sg13g2_pr/rppd.sym} 720 2000 0 0 {name=RS_16
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 1970 720 1930 {lab=rs_15}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l255 sig_type=std_logic lab=rs_15}
N 720 2030 720 2070 {lab=rs_16}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l256 sig_type=std_logic lab=rs_16}
C {sg13g2_pr/rppd.sym} 960 2000 0 0 {name=RS_17
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 1970 960 1930 {lab=rs_16}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l257 sig_type=std_logic lab=rs_16}
N 960 2030 960 2070 {lab=rs_17}
C {devices/lab_pin.sym} 960 2070 0 1 {name=l258 sig_type=std_logic lab=rs_17}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=RS_18
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 1970 1200 1930 {lab=rs_17}
C {devices/lab_pin.sym} 1200 1930 0 1 {name=l259 sig_type=std_logic lab=rs_17}
N 1200 2030 1200 2070 {lab=rs_18}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l260 sig_type=std_logic lab=rs_18}
C {sg13g2_pr/rppd.sym} 1440 2000 0 0 {name=RS_19
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 1970 1440 1930 {lab=rs_18}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l261 sig_type=std_logic lab=rs_18}
N 1440 2030 1440 2070 {lab=rs_19}
C {devices/lab_pin.sym} 1440 2070 0 1 {name=l262 sig_type=std_logic lab=rs_19}
C {sg13g2_pr/rppd.sym} 1680 2000 0 0 {name=RS_20
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 1970 1680 1930 {lab=rs_19}
C {devices/lab_pin.sym} 1680 1930 0 1 {name=l263 sig_type=std_logic lab=rs_19}
N 1680 2030 1680 2070 {lab=rs_20}
C {devices/lab_pin.sym} 1680 2070 0 1 {name=l264 sig_type=std_logic lab=rs_20}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RS_21
w=0.5e-6
l=18.725e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 2170 0 2130 {lab=rs_20}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l265 sig_type=std_logic lab=rs_20}
N 0 2230 0 2270 {lab=vsw}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l266 sig_type=std_logic lab=vsw}
C {sg13g2_pr/rppd.sym} 240 2200 0 0 {name=RB_1
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 2170 240 2130 {lab=nba}
C {devices/lab_pin.sym} 240 2130 0 1 {name=l267 sig_type=std_logic lab=nba}
N 240 2230 240 2270 {lab=rb_1}
C {devices/lab_pin.sym} 240 2270 0 1 {name=l268 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rppd.sym} 480 2200 0 0 {name=RB_2
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 2170 480 2130 {lab=rb_1}
C {devices/lab_pin.sym} 480 2130 0 1 {name=l269 sig_type=std_logic lab=rb_1}
N 480 2230 480 2270 {lab=rb_2}
C {devices/lab_pin.sym} 480 2270 0 1 {name=l270 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rppd.sym} 720 2200 0 0 {name=RB_3
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 2170 720 2130 {lab=rb_2}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l271 sig_type=std_logic lab=rb_2}
N 720 2230 720 2270 {lab=rb_3}
C {devices/lab_pin.sym} 720 2270 0 1 {name=l272 sig_type=std_logic lab=rb_3}
C {sg13g2_pr/rppd.sym} 960 2200 0 0 {name=RB_4
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 2170 960 2130 {lab=rb_3}
C {devices/lab_pin.sym} 960 2130 0 1 {name=l273 sig_type=std_logic lab=rb_3}
N 960 2230 960 2270 {lab=rb_4}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l274 sig_type=std_logic lab=rb_4}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RB_5
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 2170 1200 2130 {lab=rb_4}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l275 sig_type=std_logic lab=rb_4}
N 1200 2230 1200 2270 {lab=rb_5}
C {devices/lab_pin.sym} 1200 2270 0 1 {name=l276 sig_type=std_logic lab=rb_5}
C {sg13g2_pr/rppd.sym} 1440 2200 0 0 {name=RB_6
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 2170 1440 2130 {lab=rb_5}
C {devices/lab_pin.sym} 1440 2130 0 1 {name=l277 sig_type=std_logic lab=rb_5}
N 1440 2230 1440 2270 {lab=rb_6}
C {devices/lab_pin.sym} 1440 2270 0 1 {name=l278 sig_type=std_logic lab=rb_6}
C {sg13g2_pr/rppd.sym} 1680 2200 0 0 {name=RB_7
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 2170 1680 2130 {lab=rb_6}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l279 sig_type=std_logic lab=rb_6}
N 1680 2230 1680 2270 {lab=rb_7}
C {devices/lab_pin.sym} 1680 2270 0 1 {name=l280 sig_type=std_logic lab=rb_7}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RB_8
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 2370 0 2330 {lab=rb_7}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l281 sig_type=std_logic lab=rb_7}
N 0 2430 0 2470 {lab=rb_8}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l282 sig_type=std_logic lab=rb_8}
C {sg13g2_pr/rppd.sym} 240 2400 0 0 {name=RB_9
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 2370 240 2330 {lab=rb_8}
C {devices/lab_pin.sym} 240 2330 0 1 {name=l283 sig_type=std_logic lab=rb_8}
N 240 2430 240 2470 {lab=rb_9}
C {devices/lab_pin.sym} 240 2470 0 1 {name=l284 sig_type=std_logic lab=rb_9}
C {sg13g2_pr/rppd.sym} 480 2400 0 0 {name=RB_10
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 2370 480 2330 {lab=rb_9}
C {devices/lab_pin.sym} 480 2330 0 1 {name=l285 sig_type=std_logic lab=rb_9}
N 480 2430 480 2470 {lab=rb_10}
C {devices/lab_pin.sym} 480 2470 0 1 {name=l286 sig_type=std_logic lab=rb_10}
C {sg13g2_pr/rppd.sym} 720 2400 0 0 {name=RB_11
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 2370 720 2330 {lab=rb_10}
C {devices/lab_pin.sym} 720 2330 0 1 {name=l287 sig_type=std_logic lab=rb_10}
N 720 2430 720 2470 {lab=rb_11}
C {devices/lab_pin.sym} 720 2470 0 1 {name=l288 sig_type=std_logic lab=rb_11}
C {sg13g2_pr/rppd.sym} 960 2400 0 0 {name=RB_12
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 2370 960 2330 {lab=rb_11}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l289 sig_type=std_logic lab=rb_11}
N 960 2430 960 2470 {lab=rb_12}
C {devices/lab_pin.sym} 960 2470 0 1 {name=l290 sig_type=std_logic lab=rb_12}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RB_13
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 2370 1200 2330 {lab=rb_12}
C {devices/lab_pin.sym} 1200 2330 0 1 {name=l291 sig_type=std_logic lab=rb_12}
N 1200 2430 1200 2470 {lab=rb_13}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l292 sig_type=std_logic lab=rb_13}
C {sg13g2_pr/rppd.sym} 1440 2400 0 0 {name=RB_14
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1440 2370 1440 2330 {lab=rb_13}
C {devices/lab_pin.sym} 1440 2330 0 1 {name=l293 sig_type=std_logic lab=rb_13}
N 1440 2430 1440 2470 {lab=rb_14}
C {devices/lab_pin.sym} 1440 2470 0 1 {name=l294 sig_type=std_logic lab=rb_14}
C {sg13g2_pr/rppd.sym} 1680 2400 0 0 {name=RB_15
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 2370 1680 2330 {lab=rb_14}
C {devices/lab_pin.sym} 1680 2330 0 1 {name=l295 sig_type=std_logic lab=rb_14}
N 1680 2430 1680 2470 {lab=rb_15}
C {devices/lab_pin.sym} 1680 2470 0 1 {name=l296 sig_type=std_logic lab=rb_15}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RB_16
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 2570 0 2530 {lab=rb_15}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l297 sig_type=std_logic lab=rb_15}
N 0 2630 0 2670 {lab=rb_16}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l298 sig_type=std_logic lab=rb_16}
C {sg13g2_pr/rppd.sym} 240 2600 0 0 {name=RB_17
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 240 2570 240 2530 {lab=rb_16}
C {devices/lab_pin.sym} 240 2530 0 1 {name=l299 sig_type=std_logic lab=rb_16}
N 240 2630 240 2670 {lab=rb_17}
C {devices/lab_pin.sym} 240 2670 0 1 {name=l300 sig_type=std_logic lab=rb_17}
C {sg13g2_pr/rppd.sym} 480 2600 0 0 {name=RB_18
w=0.5e-6
l=15.945e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 2570 480 2530 {lab=rb_17}
C {devices/lab_pin.sym} 480 2530 0 1 {name=l301 sig_type=std_logic lab=rb_17}
N 480 2630 480 2670 {lab=vss}
C {devices/lab_pin.sym} 480 2670 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2600 0 0 {name=CMN
model=cap_cmim
w=50.475e-6
l=50.475e-6
m=1
spiceprefix=X
}
N 720 2570 720 2530 {lab=out}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l303 sig_type=std_logic lab=out}
N 720 2630 720 2670 {lab=b2}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l304 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=CMP
model=cap_cmim
w=16.68e-6
l=16.68e-6
m=1
spiceprefix=X
}
N 960 2570 960 2530 {lab=out}
C {devices/lab_pin.sym} 960 2530 0 1 {name=l305 sig_type=std_logic lab=out}
N 960 2630 960 2670 {lab=a2}
C {devices/lab_pin.sym} 960 2670 0 1 {name=l306 sig_type=std_logic lab=a2}
