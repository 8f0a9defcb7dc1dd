v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=REF dir=in}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=OUT dir=out}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
T {REF} -65 -6 0 0 0.2 0.2 {}
T {OUT} 65 -6 0 1 0.2 0.2 {}
T {VDD} 0 20 3 1 0.2 0.2 {}
T {@symname} 0 -34 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -60 0 0 0.2 0.2 {}
