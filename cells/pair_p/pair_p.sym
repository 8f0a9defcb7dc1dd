v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=DA dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DB dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=TAIL dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {INN} -75 14 0 0 0.2 0.2 {}
T {DA} 75 -26 0 1 0.2 0.2 {}
T {DB} 75 14 0 1 0.2 0.2 {}
T {TAIL} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {VDD} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 36 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
