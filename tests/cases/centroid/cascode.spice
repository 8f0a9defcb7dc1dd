* cascode: a 1:1 cascode mirror of series fingers, one line a finger; the middle nodes, one an island,
* carry names that label nothing in the GDS
.subckt cascode REF OUT CASC VSS
X0 a_1030_0# REF__label1xt0 VSS__label0xt0 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X1 REF__label1xt1 CASC__label3xt0 a_1030_0# VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X2 VSS__label0xt1 REF__label1xt2 a_4450_0# VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X3 OUT__label2xt0 CASC__label3xt1 a_4450_0# VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X4 a_7870_0# CASC__label3xt2 OUT__label2xt1 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X5 a_7870_0# REF__label1xt3 VSS__label0xt2 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X6 REF__label1xt4 CASC__label3xt3 a_11290_0# VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
X7 VSS__label0xt3 REF__label1xt5 a_11290_0# VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
.ends cascode
