* rows: two rows of one finger an island, A B B A and B A A B, a dummy at each row end (on DA in the
* first row, on DB in the second), in the form signoff extract gives: one line a finger, an end strip of
* 0.53 by 1 um whole on its finger, a dummy with one side only
.subckt rows DA DB T INP INN VSS
X0 DA__label0xt0 INP__label3xt0 T__label2xt0 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X1 T__label2xt1 INN__label4xt0 DB__label1xt0 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X2 DA__label0xt1 DA__label0xt2 DA__label0xt1 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0 ps=0 w=1u l=0.5u pre_layout=0
X3 T__label2xt2 INP__label3xt1 DA__label0xt3 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X4 DB__label1xt1 INN__label4xt1 T__label2xt3 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X5 DB__label1xt2 DB__label1xt3 DB__label1xt2 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0 ps=0 w=1u l=0.5u pre_layout=0
X6 DA__label0xt4 INP__label3xt2 T__label2xt4 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X7 T__label2xt5 INN__label4xt2 DB__label1xt4 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X8 DA__label0xt5 DA__label0xt6 DA__label0xt5 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0 ps=0 w=1u l=0.5u pre_layout=0
X9 T__label2xt6 INP__label3xt3 DA__label0xt7 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X10 DB__label1xt5 INN__label4xt3 T__label2xt7 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0.53p ps=3.06u w=1u l=0.5u pre_layout=0
X11 DB__label1xt6 DB__label1xt7 DB__label1xt6 VSS sg13_hv_nmos ad=0.53p pd=3.06u as=0 ps=0 w=1u l=0.5u pre_layout=0
.ends rows
