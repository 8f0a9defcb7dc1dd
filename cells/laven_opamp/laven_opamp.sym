v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {+} -70 -50 0 0 0.3 0.3 {}
T {-} -70 30 0 0 0.3 0.3 {}
T {inp} -95 -55 0 0 0.15 0.15 {}
T {inn} -95 25 0 0 0.15 0.15 {}
T {out} 85 -15 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {laven_opamp} -40 -10 0 0 0.2 0.2 {}
