* two resistors in series, written by hand
.subckt series D G S B
X0 D G__gate S B sg13_hv_nmos w=1u l=0.45u
Rw0 G G__middle 10
Rw1 G__middle G__gate 5
Cw0 B G__gate 1e-15
.ends series
