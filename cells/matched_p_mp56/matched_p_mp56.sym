v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 90 -60 90 60 {}
L 4 -90 60 90 60 {}
L 4 -90 -60 -90 60 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=G dir=in}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=DA dir=out}
L 4 90 20 110 20 {}
B 5 107.5 17.5 112.5 22.5 {name=DB dir=out}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=SA dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=SB dir=inout}
L 4 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=VDD dir=inout}
T {G} -85 -26 0 0 0.2 0.2 {}
T {DA} 85 -26 0 1 0.2 0.2 {}
T {DB} 85 14 0 1 0.2 0.2 {}
T {SA} -40 40 3 1 0.2 0.2 {}
T {SB} 0 40 3 1 0.2 0.2 {}
T {VDD} 40 40 3 1 0.2 0.2 {}
T {@symname} 0 -54 0 0 0.25 0.25 {hcenter=true}
T {@name} 95 -80 0 0 0.2 0.2 {}
