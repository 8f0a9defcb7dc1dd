* pair, in the form signoff extract gives with "rc": one line a finger, net pieces as NET__labelNxtK, lines in no drawn order
.subckt pair DA DB T INP INN VSS
X0 T__label2xt0 INN__label4xt0 DB__label1xt0 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0.16p ps=1.32u w=1u l=0.5u pre_layout=0
X1 DA__label0xt1 INP__label3xt0 T__label2xt0 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0.16p ps=1.32u w=1u l=0.5u pre_layout=0
X2 DA__label0xt0 DA__label0xt2 DA__label0xt1 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0 ps=0 w=1u l=0.5u pre_layout=0
X3 DB__label1xt0 INN__label4xt1 T__label2xt1 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0.16p ps=1.32u w=1u l=0.5u pre_layout=0
X4 T__label2xt1 INP__label3xt1 DA__label0xt3 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0.16p
+ ps=1.32u w=1u l=0.5u pre_layout=0
X5 DA__label0xt3 DA__label0xt4 DA__label0xt5 VSS sg13_hv_nmos ad=0.16p pd=1.32u as=0 ps=0 w=1u l=0.5u pre_layout=0
Rw0 DA DA__label0xt1 2.5
Cw0 DA__label0xt1 INP__label3xt0 1.1e-16
.ends pair
