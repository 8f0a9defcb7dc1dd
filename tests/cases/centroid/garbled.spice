* pair with a device line that lost a net
.subckt pair DA DB T INP INN VSS
X0 T__label2xt0 INN__label4xt0 VSS sg13_hv_nmos w=1u l=0.5u pre_layout=0
.ends pair
