* two resistors in parallel, written by hand
.subckt parallel D G S B
X0 D G__gate S B sg13_hv_nmos w=1u l=0.45u
Rw0 G G__gate 10
Rw1 G G__gate 40
.ends parallel
