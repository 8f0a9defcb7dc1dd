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
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CA_TOP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=CA_BOT dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=CB_TOP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=CB_BOT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CA_TOP} -75 -26 0 0 0.2 0.2 {}
T {CA_BOT} -75 14 0 0 0.2 0.2 {}
T {CB_TOP} 75 -26 0 1 0.2 0.2 {}
T {CB_BOT} 75 14 0 1 0.2 0.2 {}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
