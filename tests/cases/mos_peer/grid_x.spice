* two active fingers and a dummy on S, written by hand
.subckt grid_x D G S B
X0 D__a G__a S__a B__a sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 S__b G__a D__a B__b sg13_hv_nmos ad=0.102p pd=1.28u as=0.19p
+ ps=1.38u w=1u l=0.45u pre_layout=0
X2 S__b S__c S__b B__c sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.45u pre_layout=0
Rw0 D D__a 10
Rw1 S S__a 10
Rw2 S S__b 10
Rw3 S S__c 10
Rw4 G G__a 5
Rw5 B B__a 100
Rw6 B B__b 100
Rw7 B B__c 100
Cw0 B D__a 1.5e-16
Cw1 G__a S__a 2.5e-16
Cw2 B G__a 1e-16
.ends grid_x
