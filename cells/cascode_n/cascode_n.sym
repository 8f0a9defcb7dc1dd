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
L 4 -90 20 -70 20 {}
L 4 70 0 90 0 {}
L 4 0 60 0 80 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=REF dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=OUT dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=CASC dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {REF} -65 -26 0 0 0.2 0.2 {}
T {CASC} -65 14 0 0 0.2 0.2 {}
T {OUT} 65 -6 0 1 0.2 0.2 {}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -54 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -80 0 0 0.2 0.2 {}
