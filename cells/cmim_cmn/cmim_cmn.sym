v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -40 90 -40 {}
L 4 90 -40 90 40 {}
L 4 -90 40 90 40 {}
L 4 -90 -40 -90 40 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=TOP dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=BOT dir=inout}
L 4 40 40 40 60 {}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {TOP} -40 20 3 1 0.2 0.2 {}
T {BOT} 0 20 3 1 0.2 0.2 {}
T {VSS} 40 20 3 1 0.2 0.2 {}
T {@symname} 0 -34 0 0 0.25 0.25 {hcenter=true}
T {@name} 95 -60 0 0 0.2 0.2 {}
