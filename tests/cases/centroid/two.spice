* two: the pair of pair.spice and a 1:2 mirror (REF 2 fingers, OUT 4), one line a finger
.subckt two DA DB T INP INN REF OUT VSS
X0 T__label2xt0 INN__label4xt0 DB__label1xt0 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X1 DA__label0xt1 INP__label3xt0 T__label2xt0 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X2 DA__label0xt0 DA__label0xt2 DA__label0xt1 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X3 DB__label1xt0 INN__label4xt1 T__label2xt1 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X4 T__label2xt1 INP__label3xt1 DA__label0xt3 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X5 DA__label0xt3 DA__label0xt4 DA__label0xt5 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X6 VSS__label7xt0 VSS__label7xt1 VSS__label7xt2 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X7 OUT__label6xt0 REF__label5xt0 VSS__label7xt2 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X8 OUT__label6xt0 REF__label5xt1 VSS__label7xt3 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X9 REF__label5xt2 REF__label5xt3 VSS__label7xt3 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X10 VSS__label7xt4 REF__label5xt4 REF__label5xt2 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X11 OUT__label6xt1 REF__label5xt5 VSS__label7xt4 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X12 VSS__label7xt5 REF__label5xt6 OUT__label6xt1 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X13 VSS__label7xt5 VSS__label7xt6 VSS__label7xt7 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
.ends two
