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
B 5 -112.5 -22.5 -107.5 -17.5 {name=REF dir=in}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=CASC dir=in}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=OUT dir=out}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=XR dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=XO dir=inout}
L 4 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {REF} -85 -26 0 0 0.2 0.2 {}
T {CASC} -85 14 0 0 0.2 0.2 {}
T {OUT} 85 -26 0 1 0.2 0.2 {}
T {XR} -40 40 3 1 0.2 0.2 {}
T {XO} 0 40 3 1 0.2 0.2 {}
T {VSS} 40 40 3 1 0.2 0.2 {}
T {@symname} 0 -54 0 0 0.25 0.25 {hcenter=true}
T {@name} 95 -80 0 0 0.2 0.2 {}
