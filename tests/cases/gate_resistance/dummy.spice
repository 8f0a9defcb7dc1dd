* a dummy on the gate net and a dummy on the source net, written by hand
.subckt dummy D G S B
X0 D G__gate S B sg13_hv_nmos w=1u l=0.45u
X1 G__dummy G__dummy G__dummy B sg13_hv_nmos w=1u l=0.45u
X2 S__end S__gate S B sg13_hv_nmos w=1u l=0.45u
Rw0 G G__gate 10
Rw1 G G__dummy 30
Rw2 S S__end 2
Rw3 S S__gate 4
.ends dummy
