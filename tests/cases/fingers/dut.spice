* dut, written in the form signoff extract gives with "rc": one line a finger, net pieces as NET__labelNxtK
.subckt dut D G S B
X0 S__label1xt1 S__label1xt4 S__label1xt1 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0
X1 S__label1xt1 G__label2xt0 D__label0xt0 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 D__label0xt0 G__label2xt0 S__label1xt2 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 S__label1xt2 G__label2xt0 D__label0xt1 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p
+ ps=1.38u w=1u l=0.5u pre_layout=0
X4 D__label0xt1 G__label2xt0 S__label1xt3 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 S__label1xt3 S__label1xt5 S__label1xt6 B__label3xt0 sg13_hv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0
Rw0 S S__label1xt1 2.5
Cw0 D__label0xt0 G__label2xt0 1.2e-16
.ends dut
