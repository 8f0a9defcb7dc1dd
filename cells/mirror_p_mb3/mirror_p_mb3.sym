v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 -70 140 70 140 {}
L 4 -70 -140 -70 140 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=REF dir=in}
L 4 70 -100 90 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=NBB dir=out}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=A1 dir=out}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=A2 dir=out}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=NBB2 dir=out}
L 4 70 60 90 60 {}
B 5 87.5 57.5 92.5 62.5 {name=VABN dir=out}
L 4 70 100 90 100 {}
B 5 87.5 97.5 92.5 102.5 {name=VBNC dir=out}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VDD dir=inout}
T {REF} -65 -106 0 0 0.2 0.2 {}
T {NBB} 65 -106 0 1 0.2 0.2 {}
T {A1} 65 -66 0 1 0.2 0.2 {}
T {A2} 65 -26 0 1 0.2 0.2 {}
T {NBB2} 65 14 0 1 0.2 0.2 {}
T {VABN} 65 54 0 1 0.2 0.2 {}
T {VBNC} 65 94 0 1 0.2 0.2 {}
T {VDD} 0 120 3 1 0.2 0.2 {}
T {@symname} 0 -134 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -160 0 0 0.2 0.2 {}
