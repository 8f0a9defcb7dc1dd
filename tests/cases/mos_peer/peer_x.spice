* the same device as the kit's PCell draws it, two fingers and no dummy, written by hand
.subckt peer_x D G S B
X0 S__label0xt0 G__label3xt0 D__label1xt0 B__label5xt0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 D__label1xt0 G__label4xt0 S__label2xt0 B__label5xt1 sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Rw0 S S__label0xt0 17
Rw1 S S__label2xt0 17
Rw2 D D__label1xt0 17
Rw3 G G__label3xt0 15
Rw4 G G__label4xt0 15
Rw5 B B__label5xt0 40
Rw6 B B__label5xt1 40
Cw0 B G__label3xt0 1e-16
Cw1 B G__label4xt0 1e-16
.ends peer_x
