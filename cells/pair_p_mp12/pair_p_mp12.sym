v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INP dir=in}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=INN dir=in}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=DA dir=out}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=DB dir=out}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=TAIL dir=inout}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VDD dir=inout}
T {INP} -65 -26 0 0 0.2 0.2 {}
T {INN} -65 14 0 0 0.2 0.2 {}
T {DA} 65 -26 0 1 0.2 0.2 {}
T {DB} 65 14 0 1 0.2 0.2 {}
T {TAIL} -20 40 3 1 0.2 0.2 {}
T {VDD} 20 40 3 1 0.2 0.2 {}
T {@symname} 0 -54 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -80 0 0 0.2 0.2 {}
