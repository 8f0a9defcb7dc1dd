* two fingers fed unequally from one node, written by hand
.subckt unequal D G S B
X0 D G__near S B sg13_hv_pmos w=1u l=0.4u
X1 D G__far S B sg13_hv_pmos w=1u l=0.4u
Rw0 G G__middle 2
Rw1 G__middle G__near 10
Rw2 G__middle G__far 40
.ends unequal
